terpico junction leakage on the string at 70 C

* CODES
* The deck sweeps the ends and the middle of both ranges itself.
.param ctrl_code=0 sel_code=0 range_code=0 trim=0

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
* CTRL 0, 16 and 31 against SEL 0, 32 and 63 in range 0 and SEL 32, 48 and 63 in range 1, where
* trimmed parts land (SEL 34 to 50). Range 1's lowest codes select taps of a few tens of mV,
* which leakage onto vref holds up by tens of mV at 70 C (doc/notes/leakage-attempts.md). Each
* polarity's figure is its worst pair over both ranges, and each range's net figure its worst
* pair in that range. A pair counts when vref is within half a tap (1450 uV) of its tap. The rows
* must set 70 C for every corner, because the tool refuses a deck that sets its own temperature,
* and the figures are withheld at any other temperature. Device currents are read from the
* circuit after each op.
set worst_nwell = -1
set worst_out = -1
set worst_in = -1
set worst_net0 = 0
set worst_net1 = 0
set worst_tap = 0
set failed = 0
foreach range 0 1
  if $range = 0
    set sel_codes = ( 0 32 63 )
  else
    set sel_codes = ( 32 48 63 )
  end
  foreach ctrl 0 16 31
    foreach sel $sel_codes
      alter vrange_code dc = $range
      alter vctrl_code dc = $ctrl
      alter vsel_code dc = $sel
      let index = 63 + 64 * $range - $sel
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
      * because the source, the stack and the mux wells share it. The mux touches every other
      * tap, so no tap is left over for a Kirchhoff check of the replicas.
      let mux_out = 0
      let mux_in = 0
      let tap_net = 0
      let k = 1
      while k < 128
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
        let net_here = abs(mux + diode)
        if net_here > tap_net
          let tap_net = net_here
        end
        let k = k + 1
      end

      * FIGURES OF THIS PAIR
      * The net is what the mux and the n-wells together put into the taps.
      let nwell_pct = nwell / string_top * 100
      let out_pct = mux_out / string_top * 100
      let in_pct = mux_in / string_top * 100
      let net_pct = (mux_in - mux_out - nwell) / string_top * 100
      let tap_pct = tap_net / string_top * 100
      let celsius = v(temperature)
      if select_error_uv < 1450 & abs(celsius - 70) < 0.01
        echo "leakage_range{$range}_ctrl{$ctrl}_sel{$sel}: nwell $&nwell_pct %, mux out $&out_pct %, mux in $&in_pct %, net $&net_pct %, worst tap $&tap_pct % of $&string_top A"
        if nwell_pct > $worst_nwell
          set worst_nwell = "$&nwell_pct"
          set nwell_codes = "RANGE $range CTRL $ctrl SEL $sel"
        end
        if out_pct > $worst_out
          set worst_out = "$&out_pct"
          set out_codes = "RANGE $range CTRL $ctrl SEL $sel"
        end
        if in_pct > $worst_in
          set worst_in = "$&in_pct"
          set in_codes = "RANGE $range CTRL $ctrl SEL $sel"
        end
        if tap_pct > $worst_tap
          set worst_tap = "$&tap_pct"
        end
        if $range = 0
          if abs(net_pct) > abs($worst_net0)
            set worst_net0 = "$&net_pct"
            set net0_codes = "CTRL $ctrl SEL $sel"
          end
        else
          if abs(net_pct) > abs($worst_net1)
            set worst_net1 = "$&net_pct"
            set net1_codes = "CTRL $ctrl SEL $sel"
          end
        end
      else
        set failed = 1
        echo "no figures at RANGE $range, CTRL $ctrl, SEL $sel: selection error $&select_error_uv uV at $&celsius C"
      end
    end
  end
end

* FIGURES
* net_rangeN_pct is signed: positive when the taps gain current.
if $failed = 0
  echo "nwell_out_pct = $worst_nwell"
  echo "mux_out_pct = $worst_out"
  echo "mux_in_pct = $worst_in"
  echo "net_range0_pct = $worst_net0"
  echo "net_range1_pct = $worst_net1"
  echo "net_tap_pct = $worst_tap"
  echo "worst n-well share at $nwell_codes, mux out at $out_codes, mux in at $in_codes, net at $net0_codes (range 0) and $net1_codes (range 1)"
end
.endc

.end
