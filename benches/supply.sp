terpico line sensitivity, vdd swept from 0.6 to 1.8 V

* CODES
.param ctrl_code=13 sel_code=23 trim=0

* SUPPLY
Vsupply vdd 0 DC {vdd}

* DUT
.include benches/fixture.spice

.control
set num_threads=1
save vref vdd xdut.n0 xdut.n40

* SWEEP
* 121 points, 10 mV apart. A sweep that stops early leaves a short vector, so its length is
* checked before any figure is printed. An operating point that ngspice only reached by its
* transient fallback leaves vref far from the selected tap (n40 for SEL = 23), so a
* selection error over 1 mV also withholds the figures.
destroy all
let points = 0
dc Vsupply 0.6 1.8 0.01
let points = length(v(vref))
let select_error_uv = 1e9
if points = 121
  let select_error_uv = vecmax(abs(v(vref) - v(xdut.n40))) * 1e6
  echo "select_error_uv = $&select_error_uv"
end
if points = 121 & select_error_uv < 1000
  let supply_low = v(vdd)[0]
  let supply_high = v(vdd)[120]
  let output = v(vref)
  let first = output[0]
  let last = output[120]
  let line_pct_per_v = (last - first) / first / 1.2 * 100
  let slope = deriv(output) / first * 100
  let line_max_pct_per_v = vecmax(abs(slope))
  let vref_low_mv = first * 1000
  let vref_high_mv = last * 1000
  let core_low_mv = v(xdut.n0)[0] * 1000
  let core_high_mv = v(xdut.n0)[120] * 1000
  echo "vdd range $&supply_low to $&supply_high V"
  echo "vref_low_mv = $&vref_low_mv"
  echo "vref_high_mv = $&vref_high_mv"
  echo "core_low_mv = $&core_low_mv"
  echo "core_high_mv = $&core_high_mv"
  echo "line_pct_per_v = $&line_pct_per_v"
  echo "line_max_pct_per_v = $&line_max_pct_per_v"
else
  echo "supply sweep failed: $&points of 121 points, selection error $&select_error_uv uV"
end
.endc

.end
