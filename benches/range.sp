Op-amp input common-mode range and output swing, with the output held by a servo

vsupply vdd 0 dc {vdd} ac 0
ibias vdd ibias dc 100n
vinp inp 0 dc {0.55 + 0} ac 0
vtarget target 0 dc {0.55 + 0} ac 1
cload out 0 10p
xdut vdd 0 inp inn out ibias nakprim_opamp

* The servo sets INN to INP + OUT - TARGET, so OUT settles at TARGET less the input
* error e = V(INP) - V(INN), and OUT/e at 1 mHz, far below the dominant pole, is the
* DC gain. Each range ends where that gain falls to 80 dB, the DC gain row of the
* specification. OUT differs from TARGET by the input error, under a millivolt
* wherever the gain is 80 dB or more, so an edge of the swing is given as the level
* of TARGET there.
binn inn 0 v = v(inp) + v(out) - v(target)

* KLU solves the extracted netlist about five times faster than the default solver.
* Under signoff's settings every DC point of this op-amp needs gmin stepping, also in a
* sweep, where a point took about 0.45 s, so the edges are found by regula falsi on the
* gain at a few points rather than by a sweep. noopiter skips the plain Newton attempt
* that fails anyway.
.option klu noopiter

.control
set num_threads=1
let supply = @vsupply[dc]
set top = "$&supply"
set sources = ( vinp vinp vtarget vtarget )
set outers = ( 0 $top 0 $top )
set edges = ( )

* gain at the common point, where every range starts
* A gain under 80 dB there leaves the edges unset, and the run fails on them.
ac lin 1 1m 1m
let gain_db = db(v(out)/(v(inp) - v(inn)))
set common_db = "$&gain_db"
echo "gain at 0.55 V: $common_db dB"
let common_holds = gain_db ge 80
if common_holds

  * each edge from its rail inwards, six steps of the Illinois form of regula falsi
  foreach index 1 2 3 4
    set source = $sources[$index]
    set inner = 0.55
    set inner_db = $common_db
    set outer = $outers[$index]
    alter $source dc = $outer
    ac lin 1 1m 1m
    let gain_db = db(v(out)/(v(inp) - v(inn)))
    set outer_db = "$&gain_db"
    let holds = gain_db ge 80
    if holds
      set edge = $outer
      if $index eq 2
        echo "cm_high: the gain holds at 80 dB up to the supply"
      else
        echo "edge $index: the gain holds at 80 dB out to the rail"
      end
    else
      set kept = 0
      set inner_weight = 1
      set outer_weight = 1
      repeat 6
        let point = $inner + ($outer - $inner)*(($inner_db) - 80)*$inner_weight/((($inner_db) - 80)*$inner_weight - (($outer_db) - 80)*$outer_weight)
        set point = "$&point"
        alter $source dc = $point
        ac lin 1 1m 1m
        let gain_db = db(v(out)/(v(inp) - v(inn)))
        set point_db = "$&gain_db"
        let inside = gain_db ge 80
        if inside
          set inner = $point
          set inner_db = $point_db
          set inner_weight = 1
          if $kept eq 2
            let halved = $outer_weight/2
            set outer_weight = "$&halved"
          end
          set kept = 2
        else
          set outer = $point
          set outer_db = $point_db
          set outer_weight = 1
          if $kept eq 1
            let halved = $inner_weight/2
            set inner_weight = "$&halved"
          end
          set kept = 1
        end
      end
      echo "edge $index between $inner V at $inner_db dB and $outer V at $outer_db dB"
      let edge = $inner + ($outer - $inner)*(($inner_db) - 80)/(($inner_db) - ($outer_db))
      set edge = "$&edge"
    end
    set edges = ( $edges $edge )
    alter $source dc = 0.55
  end
else
  echo "range: the gain at 0.55 V is under 80 dB, so no edge is found"
end

let cm_low_v = $edges[1]
let cm_high_v = $edges[2]
let swing_low_v = $edges[3]
let swing_high_v = $edges[4]
print cm_low_v cm_high_v swing_low_v swing_high_v
.endc
.end
