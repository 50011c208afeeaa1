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
.option reltol=1e-3

.control
set num_threads=1
save v(vref) v(vdd) v(ramp_setting) v(dip_setting) v(xdut.tap)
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

tran 20m $&stop 0 0.5
let error = abs(v(vref) / $final_value - 1)
wrdata startup_vref.txt v(vref)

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
let miss = abs(v(vref) - $final_value)
let last_miss = miss[length(miss) - 1]
if last_miss < 1m
  meas tran crossing_1mv when miss=1m cross=last
  let settle_1mv_s = crossing_1mv - $origin_value
  if settle_1mv_s < 0
    let settle_1mv_s = 0
  end
  print settle_1mv_s
else
  echo "vref is still more than 1 mV from its final value at the end of the run"
end
.endc
.end
