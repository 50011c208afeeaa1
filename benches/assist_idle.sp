terpico start-up assist: supply current after release, from a transient

* SUPPLY
Vsupply vdd 0 pwl(0 0 1m {vdd})

* TAP
* The selected tap, a quarter volt behind a string-like 1 GOhm.
Vtap tap_source 0 0.25
Rtap tap_source tap 1g

* DUT
Xassist tap vref vdd 0 startup_assist

* LOAD
* The 2 pF output capacitor, 1 pF outside and the buffer's gate.
Cload vref 0 3p

.control
set num_threads=1
save v(vref) v(tap) v(xassist.hold) vsupply#branch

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
