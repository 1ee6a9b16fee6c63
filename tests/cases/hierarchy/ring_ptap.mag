magic
tech sky130A
magscale 1 2
timestamp 1798187644
<< checkpaint >>
rect -1318 -1318 2518 2118
<< psubdiff >>
rect -58 846 1258 858
rect -58 812 -30 846
rect 4 812 1196 846
rect 1230 812 1258 846
rect -58 800 1258 812
rect -58 417 0 800
rect -58 383 -46 417
rect -12 383 0 417
rect -58 0 0 383
rect 1200 417 1258 800
rect 1200 383 1212 417
rect 1246 383 1258 417
rect 1200 0 1258 383
rect -58 -12 1258 0
rect -58 -46 -30 -12
rect 4 -46 1196 -12
rect 1230 -46 1258 -12
rect -58 -58 1258 -46
<< psubdiffcont >>
rect -30 812 4 846
rect 1196 812 1230 846
rect -46 383 -12 417
rect 1212 383 1246 417
rect -30 -46 4 -12
rect 1196 -46 1230 -12
<< locali >>
rect -46 846 -12 858
rect 1212 846 1246 858
rect -58 812 -30 846
rect 4 812 1196 846
rect 1230 812 1258 846
rect -46 417 -12 812
rect -46 -12 -12 383
rect 1212 417 1246 812
rect 1212 -12 1246 383
rect -58 -46 -30 -12
rect 4 -46 1196 -12
rect 1230 -46 1258 -12
rect -46 -58 -12 -46
rect 1212 -58 1246 -46
<< viali >>
rect -30 812 4 846
rect 1196 812 1230 846
rect -46 383 -12 417
rect 1212 383 1246 417
rect -30 -46 4 -12
rect 1196 -46 1230 -12
<< metal1 >>
rect -52 852 -6 858
rect 1206 852 1252 858
rect -58 846 1258 852
rect -58 812 -30 846
rect 4 812 1196 846
rect 1230 812 1258 846
rect -58 806 1258 812
rect -52 417 -6 806
rect -52 383 -46 417
rect -12 383 -6 417
rect -52 -6 -6 383
rect 1206 417 1252 806
rect 1206 383 1212 417
rect 1246 383 1252 417
rect 1206 -6 1252 383
rect -58 -12 1258 -6
rect -58 -46 -30 -12
rect 4 -46 1196 -12
rect 1230 -46 1258 -12
rect -58 -52 1258 -46
rect -52 -58 -6 -52
rect 1206 -58 1252 -52
<< labels >>
rlabel metal1 -52 -52 1252 -6 0 VSS
port 1 nsew
rlabel comment 0 0 1200 800 0 nakprim_ring
<< end >>
