terpico line sensitivity, vdd swept from 0.6 to 1.8 V, and supply current from 0 to 70 C, at the nominal part's trimmed codes

* CODES
* The deck trims the part itself, by the tester's rule read at vref.
.param ctrl_code=0 sel_code=32 range_code=0 trim=0

* SUPPLY
Vsupply vdd 0 DC {vdd}

* DUT
.include benches/fixture.spice

* OPTIONS
* Straight to gmin stepping from a guess of the mux rails, as in the command benches; every
* point of the deck's sweeps starts cold (doc/notes/operating-point.md).
.option noopiter gminfactor=3
.nodeset v(xdut.rail0)={min(vdd, 0.6)} v(xdut.well0)={min(vdd, 0.6)} v(xdut.rail1)=0.3 v(xdut.well1)=0.3

.control
set num_threads=1
save all

* TC STEP
* SEL 32, every CTRL code at 65 and then 25 C. Codes are visited outward from 16, lower code
* first, so a strict comparison keeps the code nearer 16 on a tie, and the lower one at equal
* distance.
set failed = 0
destroy all
option temp=65
dc vctrl_code 0 31 1
let hot = v(vref)
option temp=25
dc vctrl_code 0 31 1
if length(v(vref)) = 32 & length(dc1.hot) = 32
  let difference = abs(v(vref) - dc1.hot)
  let best = 1e9
  let ctrl = -1
  foreach code 16 15 17 14 18 13 19 12 20 11 21 10 22 9 23 8 24 7 25 6 26 5 27 4 28 3 29 2 30 1 31 0
    if difference[$code] < best
      let best = difference[$code]
      let ctrl = $code
    end
  end
else
  set failed = 1
  echo "TC step failed: short sweep"
end
set ctrl_code = "$&ctrl"

* LEVEL STEP
* Every SEL code at 25 C, nearest 250 mV, lower code on a tie.
alter vctrl_code dc = $ctrl_code
dc vsel_code 0 63 1
if length(v(vref)) = 64
  let distance = abs(v(vref) - 0.25)
  let best = 1e9
  let sel = -1
  let code = 0
  while code < 64
    if distance[code] < best
      let best = distance[code]
      let sel = code
    end
    let code = code + 1
  end
else
  set failed = 1
  echo "level step failed: short sweep"
end
set sel_code = "$&sel"
echo "line_ctrl = $ctrl_code"
echo "line_sel = $sel_code"

* SWEEP
* 25 points, 50 mV apart. A sweep that stops early leaves a short vector, which withholds the
* figures. The selection error is printed but gates nothing here: at 1.8 V the pMOS mux does
* leave the low taps by about a millivolt at ss, and that belongs in the line figure. A point
* reached only by ngspice's transient fallback fails the run through the post script.
alter vsel_code dc = $sel_code
let index = 63 - $sel_code
set tap = "xdut.n$&index"
destroy all
dc Vsupply 0.6 1.8 0.05
let points = length(v(vref))
let select_error_uv = 1e9
if points = 25
  let select_error_uv = vecmax(abs(v(vref) - v($tap))) * 1e6
  echo "select_error_uv = $&select_error_uv"
end
if $failed = 0 & points = 25
  let output = v(vref)
  let first = output[0]
  let last = output[24]
  let line_pct_per_v = (last - first) / first / 1.2 * 100
  let slope = deriv(output) / first * 100
  let line_max_pct_per_v = vecmax(abs(slope))
  let vref_low_mv = first * 1000
  let vref_high_mv = last * 1000
  let core_low_mv = v(xdut.n0)[0] * 1000
  let core_high_mv = v(xdut.n0)[24] * 1000
  echo "vref_low_mv = $&vref_low_mv"
  echo "vref_high_mv = $&vref_high_mv"
  echo "core_low_mv = $&core_low_mv"
  echo "core_high_mv = $&core_high_mv"
  echo "line_pct_per_v = $&line_pct_per_v"
  echo "line_max_pct_per_v = $&line_max_pct_per_v"
else
  echo "supply sweep failed: $&points of 25 points"
end

* SUPPLY CURRENT
* At the same codes, from 0 to 70 C in 10 C steps at 0.6 and at 1.8 V, for the datasheet. A short
* sweep prints nothing, which withholds these figures.
foreach mv 600 1800
  let volts = $mv / 1000
  alter Vsupply dc = $&volts
  destroy all
  dc temp 0 70 10
  if length(v(vref)) = 8
    let current = -i(Vsupply) * 1e12
    let step = 0
    while step < 8
      let celsius = step * 10
      let picoamps = current[step]
      echo "supply_pa_{$mv}mv_{$&celsius}c = $&picoamps"
      let step = step + 1
    end
  else
    echo "temperature sweep failed at $mv mV"
  end
end
.endc

.end
