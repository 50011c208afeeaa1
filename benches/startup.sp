* Terpico start-up: supply ramp, 1 pF outside, lowest tap and highest-Vcore code by default
.param ctrl_code=31 sel_code=0 range_code=0 trim=0
.param ramp=1m dip_at=0

* SUPPLY
* Held at vdd for the final operating point, then given its ramp from 0 V. With dip_at set,
* the supply falls to 0.3 V in 1 ms at that time, stays there 10 ms and ramps back in 1 ms, and
* the settling time is counted from the end of that ramp.
Vsupply vdd 0 pwl(0 {vdd} 1 {vdd})

* SETTINGS
* The ramp and dip times reach the control section as the voltages of two idle sources.
Vramp_setting ramp_setting 0 {ramp}
Vdip_setting dip_setting 0 {dip_at}

* DUT
.include benches/fixture.spice

* OPTIONS
* reltol is loosened to 1e-3 for this deck only. At the project's 1e-4 the 100 s transient
* takes steps of about 0.4 ms and does not finish in an hour; at 0.3 s the two settings give
* vref within 0.04 mV of each other.
* Gear integration, because the trapezoidal rule rings on the string's nodes (fF behind
* hundreds of GOhm at ss, 0 C) once steps reach 0.5 s. The follower copied the ringing tap, and
* vref fell from 221 to 179 mV during the pulse at SEL 0, which neither Gear nor steps of 10 ms
* show (note "Start-up excursions at ss, 0 C", section on the fall).
.option reltol=1e-3 method=gear

.control
set num_threads=1
save v(vref) v(vdd) v(ramp_setting) v(dip_setting) v(xdut.tap) v(xdut.n0) v(xdut.xassist.hold) v(xdut.xassist.timer)
op
let level = v(vdd)
let final = v(vref)
print final
set final_value = "$&final"
let rise = v(ramp_setting)
let dip = v(dip_setting)
if dip > 0
  let fall_start = dip + rise
  let fall_end = fall_start + 1m
  let back_start = fall_end + 10m
  let back_end = back_start + 1m
  alter @vsupply[pwl] = [ 0 0 $&rise $&level $&fall_start $&level $&fall_end 0.3 $&back_start 0.3 $&back_end $&level ]
  let stop = back_end + 100
  let origin = back_end
else
  alter @vsupply[pwl] = [ 0 0 $&rise $&level ]
  let stop = 100
  let origin = 0
end
set origin_value = "$&origin"
set level_value = "$&level"
set rise_value = "$&rise"

tran 20m $&stop 0 0.5
let error = abs(v(vref) / $final_value - 1)
wrdata startup_vref.txt v(vref)
wrdata startup_nodes.txt v(xdut.tap) v(xdut.n0) v(xdut.xassist.hold) v(xdut.xassist.timer)

* SMAIN WELL
* Smain's n-well is on vref, so its p+ junction at the tap conducts if the tap rises far above vref.
let lift = v(xdut.tap) - v(vref)
let tap_over_vref_mv = vecmax(lift) * 1000
print tap_over_vref_mv

let last_error = error[length(error) - 1]
print last_error
if last_error < 0.05
  meas tran crossing when error=0.05 cross=last
  let settle_s = crossing - $origin_value
  if settle_s < 0
    let settle_s = 0
  end
  print settle_s
else
  echo "vref is still outside 5 % of its final value at the end of the run"
end

* WITHIN 1 MV
* The time after which vref stays within 1 mV of its final operating point. It is zero only
* when vref was within 1 mV from the origin on (a dip that never moved it that far).
let miss = abs(v(vref) - $final_value)
let last_miss_mv = miss[length(miss) - 1] * 1000
if last_miss_mv < 1
  meas tran crossing_1mv when miss=1m cross=last
  let settle_1mv_s = crossing_1mv - $origin_value
  if settle_1mv_s < 0
    let settle_1mv_s = 0
  end
  print settle_1mv_s
else
  echo "settle_1mv_s not measured: vref is still $&last_miss_mv mV from its final value at the end of the run"
end

* RELEASE
* The assist lets go when its hold node falls through vdd/2, taken as the first sample below it
* after hold has first risen above it. hold trails the ramp by a few ms at ss, 0 C. A pulse that
* never starts or outlasts the run leaves the excursions unmeasured.
let hold_high = v(xdut.xassist.hold) gt $level_value / 2
let hold_rise_s = vecmin(time + 1e6 * (1 - hold_high))
let after_pulse_start = time gt hold_rise_s
let release_s = vecmin(time + 1e6 * (1 - (1 - hold_high) * after_pulse_start))
if release_s lt 1e5
  print release_s

  * EXCURSIONS
  * Counted from the release on, or from the end of the ramp back after a dip if that is later.
  * excursion_over_mv is the most vref rises above its final value and excursion_under_mv the
  * most it falls below it. Either is negative when vref stays on the other side of the final
  * value throughout, and vref released below its final value counts as undershoot from there.
  * Their times, like release_s, are from the start of the run.
  let window_start = release_s
  if window_start lt $origin_value
    let window_start = $origin_value
  end
  let window = time ge window_start
  let excess = (v(vref) - $final_value) * window - (1 - window)
  let shortfall = ($final_value - v(vref)) * window - (1 - window)
  let excursion_over_mv = vecmax(excess) * 1000
  let excursion_under_mv = vecmax(shortfall) * 1000
  let excursion_over_s = vecmin(time + 1e6 * (excess lt vecmax(excess)))
  let excursion_under_s = vecmin(time + 1e6 * (shortfall lt vecmax(shortfall)))
  let release_vref_mv = vecmax(v(vref) * (time eq release_s)) * 1000
  print release_vref_mv excursion_over_mv excursion_over_s excursion_under_mv excursion_under_s

  * DURING THE PULSE
  * The most vref rises above its final value while the assist still drives it.
  let driven = time lt release_s
  let pulse_excess = (v(vref) - $final_value) * driven - (1 - driven)
  let pulse_over_mv = vecmax(pulse_excess) * 1000
  let pulse_over_s = vecmin(time + 1e6 * (pulse_excess lt vecmax(pulse_excess)))
  print pulse_over_mv pulse_over_s
else
  echo "release_s not measured: hold never rose above vdd/2 or is still high at the end of the run, so no excursion is measured"
end
.endc
.end
