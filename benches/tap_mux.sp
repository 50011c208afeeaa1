tap_mux testbench: selection error in both ranges, path resistance and leakage per polarity

* SUPPLY
vsup vdd 0 {vdd}

* CORE OF THE CORNER
* The source and the stack of this corner set the core, at CTRL 0 and CTRL 31 in turn, which
* spans every core that a part of this corner can trim to. CTRL pins come from 0 or vdd.
xsource vdd core c0 c1 c2 c3 c4 0 current_source
xstack core mid 0 diode_stack
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0

* TAPS
* The taps follow tapcore, a source set to the core of each operating point. Taps copied from
* the core node itself moved with every Newton step of that picoamp node, and the sweeps needed
* gmin stepping at every point.
vtapcore tapcore 0 0.4
.include benches/tap_mux_taps.spice

* SELECT AND RANGE
* Static pins, each from 0 or vdd through 10 kohm. One source carries the SEL code and the bits
* are decoded from it, so a DC sweep of the code starts every point from its neighbour's solution.
vcode code 0 0
bs0 d0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bs1 d1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bs2 d2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bs3 d3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bs4 d4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bs5 d5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
rs0 d0 sel0 10k
rs1 d1 sel1 10k
rs2 d2 sel2 10k
rs3 d3 sel3 10k
rs4 d4 sel4 10k
rs5 d5 sel5 10k
vr dr 0 0
rr dr range 10k

* DUT
* Each rail reaches its well through the top level's 1 kOhm and well junction, so the rails
* carry their whole load.
xdut vdd 0 rail0 well0 rail1 well1 sel0 sel1 sel2 sel3 sel4 sel5 range vref
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63
+ n64 n65 n66 n67 n68 n69 n70 n71 n72 n73 n74 n75 n76 n77 n78 n79 n80 n81 n82 n83 n84 n85 n86 n87 n88 n89 n90 n91 n92 n93 n94 n95 n96 n97 n98 n99 n100 n101 n102 n103 n104 n105 n106 n107 n108 n109 n110 n111 n112 n113 n114 n115 n116 n117 n118 n119 n120 n121 n122 n123 n124 n125 n126 n127
+ tap_mux
rwell0 rail0 well0 1k
dwell_rail0 0 well0 sky130_fd_pr__model__parasitic__diode_ps2nw area=300 pj=420
rwell1 rail1 well1 1k
dwell_rail1 0 well1 sky130_fd_pr__model__parasitic__diode_ps2nw area=270 pj=390
dwell_range1 0 vref sky130_fd_pr__model__parasitic__diode_ps2nw area=4.3 pj=9

* LOAD
* Readout buffer in application mode: vdd_trim and trim_en at 0 V, ibias to vss.
xcout vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF output capacitor
xbuf vref vbuf trim_en ibias vdd_trim 0 readout_buffer
vdd_trim vdd_trim 0 0
ven den 0 0
ren den trim_en 10k
rbias ibias 0 1G
cbuf vbuf 0 20p

* OPTIONS
* Straight to gmin stepping. After a code sweep, plain Newton from the last point towards a new
* CTRL code lands where neither gmin nor source stepping recovers at ss, 0 C, 1.8 V, and the
* transient fallback leaves the core node unsettled (doc/notes/operating-point.md).
.option noopiter gminfactor=30

* PROBE
* Test current into vref for the path resistance, 0 except in that check.
iprobe 0 vref dc 0

.control
set num_threads=1

* SUPPLY LEVEL
op
let supply = v(vdd)
set high = "$&supply"

* SELECTION ERROR
* Eight codes of each range at the corner's cores, read from one sweep of all 64 codes. Range 1
* is read inside its trim window, SEL 24 to 63. Every sweep starts from an empty set of plots,
* so a failed one leaves no old vref to read.
set worst0 = 0
set worst1 = 0
set worst_sel0_range0 = 0
set worst_sel24_range1 = 0
set sel63_range1_low = -1
set failed = 0

* RAIL MARGINS
* rail0 over n0 and rail1 over n64, smallest and largest over every operating point.
set rail0_min = 1e9
set rail1_min = 1e9
set rail1_max = -1e9
foreach range 0 1
  let range_level = $range * $high
  alter vr dc = $&range_level
  foreach pass 0 1
    set corename = low
    if $pass = 1
      set corename = high
    end
    let level = $pass * $high
    alter vc0 dc = $&level
    alter vc1 dc = $&level
    alter vc2 dc = $&level
    alter vc3 dc = $&level
    alter vc4 dc = $&level
    destroy all
    op
    let core_now = v(core)
    alter vtapcore dc = $&core_now
    destroy all
    dc vcode 0 63 1
    if length(v(vref)) = 64
      set codes = ( 0 1 22 31 32 42 62 63 )
      if $range = 1
        set codes = ( 24 25 31 32 40 42 62 63 )
      end
      foreach code $codes
        let t = 63 + 64 * $range - $code
        set tap = n$&t
        let error = abs(v(vref)[$code] - v($tap)[$code]) * 1e6
        echo "select_error_range{$range}_{$corename}_sel{$code}_uv = $&error"
        if $range = 0
          if error > $worst0
            set worst0 = "$&error"
          end
          if $code = 0 & error > $worst_sel0_range0
            set worst_sel0_range0 = "$&error"
          end
        else
          if error > $worst1
            set worst1 = "$&error"
          end
          if $code = 24 & error > $worst_sel24_range1
            set worst_sel24_range1 = "$&error"
          end
          if $code = 63 & $pass = 0
            set sel63_range1_low = "$&error"
          end
        end
      end
      let margin0 = vecmin(v(rail0) - v(n0)) * 1000
      let margin1_low = vecmin(v(rail1) - v(n64)) * 1000
      let margin1_high = vecmax(v(rail1) - v(n64)) * 1000
      echo "rail0_margin_range{$range}_{$corename}_mv = $&margin0"
      echo "rail1_margin_range{$range}_{$corename}_mv = $&margin1_low"
      if margin0 < $rail0_min
        set rail0_min = "$&margin0"
      end
      if margin1_low < $rail1_min
        set rail1_min = "$&margin1_low"
      end
      if margin1_high > $rail1_max
        set rail1_max = "$&margin1_high"
      end
      let core_mv = v(tapcore)[0] * 1000
      echo "core_{$corename}_mv = $&core_mv"
    else
      set failed = 1
      echo "the code sweep failed at the $corename core, RANGE $range"
    end
  end
end

* PATH RESISTANCE
* 10 fA into vref at the corner's lowest core (CTRL 0): range 0 at SEL 0 (n63) and SEL 32
* (n31), range 1 at SEL 32 (n95).
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
destroy all
op
let core_now = v(core)
alter vtapcore dc = $&core_now
set rworst = 0
foreach setting 0 32 96
  destroy all
  let c = $setting
  let code = c - 64 * floor(c / 64)
  let range_level = floor(c / 64) * $high
  alter vcode dc = $&code
  alter vr dc = $&range_level
  alter iprobe dc = 0
  op
  let base = v(vref)
  set base = "$&base"
  destroy all
  alter iprobe dc = 10f
  op
  let resistance = (v(vref) - $base) / 10f / 1e9
  echo "path_resistance_{$setting}_gohm = $&resistance"
  if resistance > $rworst
    set rworst = "$&resistance"
  end
  alter iprobe dc = 0
end

* LEAKAGE AT 70 C, RANGE 0, SEL 32
* Taps at the corner's core at CTRL 16. Each tap meter's sign decides the polarity it is
* counted in.
option temp=70
destroy all
alter vc4 dc = $high
alter vr dc = 0
alter vcode dc = 32
op
let core_now = v(core)
alter vtapcore dc = $&core_now
destroy all
op
let drawn = 0
let pushed = 0
let k = 0
while k < 128
  set meter = "vm$&k"
  let tap = i($meter)
  if tap > 0
    let drawn = drawn + tap
  else
    let pushed = pushed - tap
  end
  let k = k + 1
end
let leak_out = drawn * 1e15
let leak_in = pushed * 1e15
let leak_net = (drawn - pushed) * 1e15
let supply_current = -i(vsup) * 1e15
let margin0 = (v(rail0) - v(n0)) * 1000
let margin1 = (v(rail1) - v(n64)) * 1000
echo "rail0_margin_70c_mv = $&margin0"
echo "rail1_margin_70c_mv = $&margin1"
if margin0 < $rail0_min
  set rail0_min = "$&margin0"
end
if margin1 < $rail1_min
  set rail1_min = "$&margin1"
end
if margin1 > $rail1_max
  set rail1_max = "$&margin1"
end

* FIGURES
* leak_net_fa is positive when the mux takes more current out of the taps than it puts in. A
* failed code sweep withholds the selection and rail figures, so their rows cannot pass.
if $failed = 0
  echo "select_error_uv = $worst0"
  echo "select_error_range1_uv = $worst1"
  echo "select_error_sel0_uv = $worst_sel0_range0"
  echo "select_error_sel24_range1_uv = $worst_sel24_range1"
  echo "select_error_sel63_range1_low_uv = $sel63_range1_low"
  echo "rail0_margin_mv = $rail0_min"
  echo "rail1_margin_min_mv = $rail1_min"
  echo "rail1_margin_max_mv = $rail1_max"
end
echo "path_resistance_gohm = $rworst"
echo "leak_out_fa = $&leak_out"
echo "leak_in_fa = $&leak_in"
echo "leak_net_fa = $&leak_net"
echo "idd_70c_fa = $&supply_current"
echo "op_failures = $failed"
.endc

.end
