terpico junction leakage on the string at 70 C

* CODES
* The deck sweeps the ends and the middle of both ranges itself.
.param ctrl_code=0 sel_code=0 trim=0

* SUPPLY
Vsupply vdd 0 DC {vdd}

* DUT
.include benches/fixture.spice

* STRING UNIT CURRENTS
.include benches/replica_units.spice

* TEMPERATURE PROBE
Btemperature temperature 0 V=temper
Rtemperature temperature 0 1meg

.control
set num_threads=1

* CODES OF A TRIMMED PART
* CTRL 0, 16 and 31 against SEL 0, 32 and 63. Each polarity's figure is its worst pair. The rows
* must set 70 C for every corner, because the tool refuses a deck that sets its own temperature,
* and the figures are withheld at any other temperature. Device currents are read from the
* circuit after each op.
set worst_nwell = -1
set worst_out = -1
set worst_in = -1
set worst_residual = 0
set failed = 0
foreach ctrl 0 16 31
  foreach sel 0 32 63
    alter vctrl_code dc = $ctrl
    alter vsel_code dc = $sel
    let index = 63 - $sel
    set tap = "xdut.n$&index"
    destroy all
    op
    let select_error_uv = abs(v(vref) - v($tap)) * 1e6
    let string_top = i(vreplica0)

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
    * diode, is the mux's own current. Unit currents come from the replicas. n0 is left out
    * because the source, the stack and their junctions share it.
    let mux_out = 0
    let mux_in = 0
    let k = 1
    while k < 64
      let above = k - 1
      set upper = "$&above"
      set node = "$&k"
      let delivered = i(vreplica{$upper})
      let taken = i(vreplica{$node})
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
      let delivered = i(vreplica{$upper})
      let taken = i(vreplica{$node})
      let diode = -@d.xdut.dwell{$node}[id]
      let error = abs(delivered - taken - diode)
      if error > residual
        let residual = error
      end
      let k = k + 1
    end
    let residual_fa = residual * 1e15
    if residual_fa > $worst_residual
      set worst_residual = "$&residual_fa"
    end

    * FIGURES OF THIS PAIR
    let nwell_pct = nwell / string_top * 100
    let out_pct = mux_out / string_top * 100
    let in_pct = mux_in / string_top * 100
    let celsius = v(temperature)
    if select_error_uv < 1000 & abs(celsius - 70) < 0.01
      echo "leakage_ctrl{$ctrl}_sel{$sel}: nwell $&nwell_pct %, mux out $&out_pct %, mux in $&in_pct % of $&string_top A"
      if nwell_pct > $worst_nwell
        set worst_nwell = "$&nwell_pct"
        set nwell_codes = "CTRL $ctrl SEL $sel"
      end
      if out_pct > $worst_out
        set worst_out = "$&out_pct"
        set out_codes = "CTRL $ctrl SEL $sel"
      end
      if in_pct > $worst_in
        set worst_in = "$&in_pct"
        set in_codes = "CTRL $ctrl SEL $sel"
      end
    else
      set failed = 1
      echo "no figures at CTRL $ctrl, SEL $sel: selection error $&select_error_uv uV at $&celsius C"
    end
  end
end

* FIGURES
if $failed = 0
  echo "nwell_out_pct = $worst_nwell"
  echo "mux_out_pct = $worst_out"
  echo "mux_in_pct = $worst_in"
  echo "kcl_residual_fa = $worst_residual"
  echo "worst n-well share at $nwell_codes, mux out at $out_codes, mux in at $in_codes"
end
.endc

.end
