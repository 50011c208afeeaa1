terpico start-up assist: supply current after release, from a transient

* SUPPLY
Vsupply vdd 0 pwl(0 0 1m {vdd})

.param tap_level=0.25

* TAP
* The selected tap behind a string-like 1 GOhm, near 250 mV in range 0 and 125 mV in range 1.
Vtap tap_source 0 {tap_level}
Rtap tap_source tap 1g

* DUT
Xassist tap vref vdd 0 startup_assist
Dwell_assist 0 vref sky130_fd_pr__model__parasitic__diode_ps2nw area=2.3324 pj=6.15   $ Smain's n-well, as in the top level

* LOAD
* The 2 pF output capacitor, 1 pF outside and the buffer's gate.
Cload vref 0 3p

.control
set num_threads=1
save v(vref) v(tap) v(vdd) v(xassist.hold) vsupply#branch

* TRANSIENT
* 30 s outlasts the pulse at every corner. The current is the mean over the last 5 s, when
* nothing but leakage should flow.
tran 10m 30 0 0.2
let release = v(xassist.hold)
let supply = -vsupply#branch
meas tran idle_mean avg supply from=25 to=30
let last = length(release) - 1
let hold_end = release[last]
let vref_end = v(vref)[last]
let tap_end = v(tap)[last]
meas tran release_s when v(xassist.hold)=0.3 fall=last

* COPY OFFSET
* Read where hold falls through 90 % of vdd, just before the latch snaps.
let threshold = 0.9 * v(vdd)[last]
let hold_peak = vecmax(release)
if hold_peak > threshold
  if hold_end < 0.05
    meas tran vref_before find v(vref) when v(xassist.hold)=$&threshold fall=last
    meas tran tap_before find v(tap) when v(xassist.hold)=$&threshold fall=last
    let copy_offset_mv = (vref_before - tap_before) * 1000
    let copy_offset_pct = 100 * (vref_before - tap_before) / tap_before
    echo "copy_offset_mv = $&copy_offset_mv"
    echo "copy_offset_pct = $&copy_offset_pct"
  end
else
  echo "hold never rose to 90 % of vdd, so there is no copy offset"
end

if hold_end < 0.05
  let idle_pa = idle_mean * 1e12
  let offset_mv = (vref_end - tap_end) * 1000
  echo "assist_idle_pa = $&idle_pa"
  echo "release_offset_mv = $&offset_mv"
else
  echo "the assist never released: hold ends at $&hold_end V"
end
.endc

.end
