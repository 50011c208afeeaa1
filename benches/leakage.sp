terpico junction leakage on the string at 70 C

* CODES
.param ctrl_code=13 sel_code=23 trim=0

* SUPPLY
Vsupply vdd 0 DC {vdd}

* DUT
.include benches/fixture.spice

* TEMPERATURE PROBE
Btemperature temperature 0 V=temper
Rtemperature temperature 0 1meg

.control
set num_threads=1
save vref xdut.n0 xdut.n40 xdut.n63 temperature

* OPERATING POINT
* The rows must set 70 C for every corner, because the tool refuses a deck that sets its
* own temperature. The figures are withheld at any other temperature. Device currents are read from the circuit after this op, so no other
* analysis may run before the sums below. ngspice reports a pMOS id as positive from source to drain.
destroy all
op
let string_top = @m.xdut.xstring.xu0.msky130_fd_pr__pfet_01v8_lvt[id]
let string_pa = string_top * 1e12
let vref_mv = v(vref) * 1000
let core_mv = v(xdut.n0) * 1000
let select_error_uv = abs(v(vref) - v(xdut.n40)) * 1e6
let tap_error_pct = (v(vref) / v(xdut.n0) * 128 / (65 + 23) - 1) * 100   $ SEL = 23 picks n40

* N-WELL DIODES
* Every string node has one diode to vss, cathode on the node, so -id leaves the node.
let nwell = 0
let k = 0
while k < 128
  set node = "$&k"
  let nwell = nwell - @d.xdut.dwell{$node}[id]
  let k = k + 1
end

* MUX CURRENT AT EACH TAP
* Kirchhoff at tap k: what unit k-1 delivers, minus what unit k takes, minus the n-well
* diode, is the mux's own current (the wire capacitor carries none at DC). A unit's drain
* junction sits across its own 2.9 mV, so its current closes inside the unit's terminals.
* n0 is left out because the source, the stack and their junctions share it.
let mux_out = 0
let mux_in = 0
let k = 1
while k < 64
  let above = k - 1
  set upper = "$&above"
  set node = "$&k"
  let delivered = @m.xdut.xstring.xu{$upper}.msky130_fd_pr__pfet_01v8_lvt[id]
  let taken = @m.xdut.xstring.xu{$node}.msky130_fd_pr__pfet_01v8_lvt[id]
  let diode = -@d.xdut.dwell{$node}[id]
  let mux = delivered - taken - diode
  if mux > 0
    let mux_out = mux_out + mux
  else
    let mux_in = mux_in - mux
  end
  let k = k + 1
end

* KIRCHHOFF CHECK
* Below n63 no mux touches the string, so the same sum must vanish there.
let residual = 0
let k = 64
while k < 127
  let above = k - 1
  set upper = "$&above"
  set node = "$&k"
  let delivered = @m.xdut.xstring.xu{$upper}.msky130_fd_pr__pfet_01v8_lvt[id]
  let taken = @m.xdut.xstring.xu{$node}.msky130_fd_pr__pfet_01v8_lvt[id]
  let diode = -@d.xdut.dwell{$node}[id]
  let error = abs(delivered - taken - diode)
  if error > residual
    let residual = error
  end
  let k = k + 1
end

* LOSS DOWN TO THE LOWEST TAP
let string_low = @m.xdut.xstring.xu63.msky130_fd_pr__pfet_01v8_lvt[id]

* FIGURES
let nwell_out_pct = nwell / string_top * 100
let mux_out_pct = mux_out / string_top * 100
let mux_in_pct = mux_in / string_top * 100
let string_loss_pct = (1 - string_low / string_top) * 100
let nwell_fa = nwell * 1e15
let mux_out_fa = mux_out * 1e15
let mux_in_fa = mux_in * 1e15
let residual_fa = residual * 1e15
echo "select_error_uv = $&select_error_uv"
echo "vref_mv = $&vref_mv"
echo "core_mv = $&core_mv"
echo "tap_error_pct = $&tap_error_pct"
echo "nwell_fa = $&nwell_fa"
echo "mux_out_fa = $&mux_out_fa"
echo "mux_in_fa = $&mux_in_fa"
echo "kcl_residual_fa = $&residual_fa"
let celsius = v(temperature)
echo "temperature_c = $&celsius"
if select_error_uv < 1000 & abs(celsius - 70) < 0.01
  echo "string_pa = $&string_pa"
  echo "nwell_out_pct = $&nwell_out_pct"
  echo "mux_out_pct = $&mux_out_pct"
  echo "mux_in_pct = $&mux_in_pct"
  echo "string_loss_pct = $&string_loss_pct"
else
  echo "no figures: selection error $&select_error_uv uV at $&celsius C"
end
.endc

.end
