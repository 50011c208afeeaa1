* Terpico start-up: 1 ms supply ramp, lowest tap, highest-Vcore code, 1 pF outside
.param ctrl_code=31 sel_code=0 trim=0

* SUPPLY
* Held at vdd for the final operating point, then given its ramp from 0 V.
Vsupply vdd 0 pwl(0 {vdd} 1 {vdd})

* DUT
.include benches/fixture.spice

.control
set num_threads=1
save v(vref) v(vdd)
op
let level = v(vdd)
let final = v(vref)
print final
set final_value = "$&final"
alter @vsupply[pwl] = [ 0 0 1m $&level ]

tran 20m 100 0 0.5
let error = abs(v(vref) / $final_value - 1)
let last_error = error[length(error) - 1]
print last_error
if last_error < 0.05
  meas tran settle_s when error=0.05 cross=last
else
  echo "vref is still outside 5 % of its final value at the end of the run"
end
.endc
.end
