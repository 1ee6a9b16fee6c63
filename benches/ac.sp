Op-amp loop gain, CMRR, PSRR, noise and supply current in a follower

vsupply vdd 0 dc {vdd} ac 0
ibias vdd ibias dc 100n
vinp inp 0 dc {0.55 + 0} ac 0
vprobe inn out dc 0 ac 0
iprobe 0 inn dc 0 ac 0
cload out 0 10p
xdut vdd 0 inp inn out ibias nakprim_opamp

* KLU solves the extracted netlist about five times faster than the default
* solver. Noise analysis is not supported with KLU, so the noise run switches back.
* Each analysis solves the operating point again, and the first plain Newton attempt
* fails on the extracted netlist at every point, so noopiter goes straight to gmin
* stepping. That saves about a fifth of each run and gives the same figures.
.option klu noopiter

.control
set num_threads=1

* supply current, the 100 nA bias included
op
let supply_current_ua = -i(vsupply)*1e6
print supply_current_ua

* loop gain, voltage and current injection at the probe
* Middlebrook's T = (Tv Ti - 1)/(Tv + Ti + 2) is used with Ti = a/(1 - a), where a is the
* share of the injected current that flows through the probe. Multiplied out, it never
* divides by 1 - a, which is zero at low frequency because INN draws no current.
alter vprobe acmag = 1
ac dec 10 1 100meg
let tv = -v(out)/v(inn)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 10 1 100meg
let share = i(vprobe)
let t = (ac1.tv*share + share - 1)/(ac1.tv*(1 - share) + 2 - share)
let t_db = db(t)
let t_phase = 180/pi*cph(t)
meas ac dc_gain_db find t_db at=1

* loop gain of the coarse sweep for the datasheet's Bode plot, in the run's folder
wrdata loop_gain.txt t_db t_phase

* The crossing and the gain margin are found again on one fine sweep that spans the
* 0 dB crossing and the first -180 degree crossing of the coarse one, since each ac
* analysis solves the operating point again. The fine sweep runs outside the if blocks
* and takes its limits from variables, because $& reads only the current plot. It starts where the phase is still
* above -180 degrees, so its phase unwrapped from the first point is on the coarse branch.
* A loop gain that never crosses 0 dB prints 0 kHz and -180 degrees, and a loop whose
* phase never reaches -180 degrees prints that in words and no gain margin.
let crossings = 0
if t_db[0] > 0
  if vecmin(t_db) < 0
    let crossings = 1
  end
end
let phase_crossings = 0
if vecmin(t_phase) < -180
  let phase_crossings = 1
end
let low_hz = 1
let high_hz = 2
let coarse_phase = 0
if crossings > 0
  meas ac coarse_hz when t_db=0 fall=1
  meas ac coarse_phase find t_phase when t_db=0 fall=1
  let low_hz = coarse_hz/1.3
  let high_hz = coarse_hz*1.3
end
if phase_crossings > 0
  meas ac coarse_turn_hz when t_phase=-180 fall=1
  if crossings > 0
    if coarse_turn_hz/1.3 < low_hz
      let low_hz = coarse_turn_hz/1.3
    end
    if coarse_turn_hz*1.3 > high_hz
      let high_hz = coarse_turn_hz*1.3
    end
  else
    let low_hz = coarse_turn_hz/1.3
    let high_hz = coarse_turn_hz*1.3
  end
end
set low = "$&low_hz"
set high = "$&high_hz"
alter iprobe acmag = 0
alter vprobe acmag = 1
ac dec 100 $low $high
let fine_tv = -v(out)/v(inn)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 100 $low $high
let fine_share = i(vprobe)
let fine_t = (ac3.fine_tv*fine_share + fine_share - 1)/(ac3.fine_tv*(1 - fine_share) + 2 - fine_share)
let fine_db = db(fine_t)
let fine_phase = 180/pi*ph(fine_t)
let turn_phase = 180/pi*cph(fine_t)
let ugbw_khz = 0
let phase_margin_deg = -180
if ac2.crossings > 0
  meas ac ugbw_hz when fine_db=0 fall=1
  meas ac wrapped_phase find fine_phase when fine_db=0 fall=1

  * back onto the unwrapped branch of the coarse sweep
  let crossing_phase = wrapped_phase + 360*floor((ac2.coarse_phase - wrapped_phase)/360 + 0.5)
  let ugbw_khz = ugbw_hz/1000
  let phase_margin_deg = 180 + crossing_phase
end
print ugbw_khz phase_margin_deg
if ac2.phase_crossings > 0
  meas ac turn_gain_db find fine_db when turn_phase=-180 fall=1
  let gain_margin_db = -turn_gain_db
  print gain_margin_db
else
  echo "gain_margin: none, the loop phase stays above -180 degrees up to 100 MHz"
end

* CMRR, the same ac source at INP and in series with INN
alter iprobe acmag = 0
alter vprobe acmag = 1
alter vinp acmag = 1
ac lin 1 10 10
let cmrr_db = -db(v(out))
print cmrr_db

* PSRR, the supply alone
alter vprobe acmag = 0
alter vinp acmag = 0
alter vsupply acmag = 1
ac lin 1 10 10
let psrr_db = -db(v(out))
print psrr_db

* input-referred noise at 1 kHz
alter vsupply acmag = 0
option sparse
noise v(out) vinp lin 1 1k 1k
let noise_1k_nv = inoise_spectrum*1e9
print noise_1k_nv
.endc
.end
