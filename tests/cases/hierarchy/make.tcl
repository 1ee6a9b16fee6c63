# Generator of this folder's fixtures, run in Magic from the repository after make layout
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/hierarchy/make.tcl

# Copies of the built ring samples
set here [file normalize tests/cases/hierarchy]
foreach cell {ring_ptap ring_ntap} {
    file copy -force [file join build mag $cell.mag] [file join $here $cell.mag]
}

# Magic saves a cell under the name it is given, so work in the folder.
cd $here
load two_rings
box 0 0 0 0
getcell ring_ptap
box 2000 4000 2000 4000
getcell ring_ntap
box 0 0 100 100
paint metal2
box 100 0 200 100
paint m2contact
box 0 0 100 100
label VSS c metal2
port make 1
save two_rings
quit -noprompt
