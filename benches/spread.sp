terpico mismatch spreads: string units, native units, diode stack

* SUPPLY
Vsupply vdd 0 {vdd}

* STRING
* Without its n-wells every unit carries the same current, so each step is its own unit's resistance.
Vcore n0 0 0.4
.nodeset v(n1)=0.396875 v(n2)=0.393750 v(n3)=0.390625 v(n4)=0.387500 v(n5)=0.384375 v(n6)=0.381250 v(n7)=0.378125 v(n8)=0.375000
.nodeset v(n9)=0.371875 v(n10)=0.368750 v(n11)=0.365625 v(n12)=0.362500 v(n13)=0.359375 v(n14)=0.356250 v(n15)=0.353125 v(n16)=0.350000
.nodeset v(n17)=0.346875 v(n18)=0.343750 v(n19)=0.340625 v(n20)=0.337500 v(n21)=0.334375 v(n22)=0.331250 v(n23)=0.328125 v(n24)=0.325000
.nodeset v(n25)=0.321875 v(n26)=0.318750 v(n27)=0.315625 v(n28)=0.312500 v(n29)=0.309375 v(n30)=0.306250 v(n31)=0.303125 v(n32)=0.300000
.nodeset v(n33)=0.296875 v(n34)=0.293750 v(n35)=0.290625 v(n36)=0.287500 v(n37)=0.284375 v(n38)=0.281250 v(n39)=0.278125 v(n40)=0.275000
.nodeset v(n41)=0.271875 v(n42)=0.268750 v(n43)=0.265625 v(n44)=0.262500 v(n45)=0.259375 v(n46)=0.256250 v(n47)=0.253125 v(n48)=0.250000
.nodeset v(n49)=0.246875 v(n50)=0.243750 v(n51)=0.240625 v(n52)=0.237500 v(n53)=0.234375 v(n54)=0.231250 v(n55)=0.228125 v(n56)=0.225000
.nodeset v(n57)=0.221875 v(n58)=0.218750 v(n59)=0.215625 v(n60)=0.212500 v(n61)=0.209375 v(n62)=0.206250 v(n63)=0.203125 v(n64)=0.200000
.nodeset v(n65)=0.196875 v(n66)=0.193750 v(n67)=0.190625 v(n68)=0.187500 v(n69)=0.184375 v(n70)=0.181250 v(n71)=0.178125 v(n72)=0.175000
.nodeset v(n73)=0.171875 v(n74)=0.168750 v(n75)=0.165625 v(n76)=0.162500 v(n77)=0.159375 v(n78)=0.156250 v(n79)=0.153125 v(n80)=0.150000
.nodeset v(n81)=0.146875 v(n82)=0.143750 v(n83)=0.140625 v(n84)=0.137500 v(n85)=0.134375 v(n86)=0.131250 v(n87)=0.128125 v(n88)=0.125000
.nodeset v(n89)=0.121875 v(n90)=0.118750 v(n91)=0.115625 v(n92)=0.112500 v(n93)=0.109375 v(n94)=0.106250 v(n95)=0.103125 v(n96)=0.100000
.nodeset v(n97)=0.096875 v(n98)=0.093750 v(n99)=0.090625 v(n100)=0.087500 v(n101)=0.084375 v(n102)=0.081250 v(n103)=0.078125 v(n104)=0.075000
.nodeset v(n105)=0.071875 v(n106)=0.068750 v(n107)=0.065625 v(n108)=0.062500 v(n109)=0.059375 v(n110)=0.056250 v(n111)=0.053125 v(n112)=0.050000
.nodeset v(n113)=0.046875 v(n114)=0.043750 v(n115)=0.040625 v(n116)=0.037500 v(n117)=0.034375 v(n118)=0.031250 v(n119)=0.028125 v(n120)=0.025000
.nodeset v(n121)=0.021875 v(n122)=0.018750 v(n123)=0.015625 v(n124)=0.012500 v(n125)=0.009375 v(n126)=0.006250 v(n127)=0.003125
Xstring n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 n64 n65 n66 n67 n68 n69 n70 n71 n72 n73 n74 n75 n76 n77 n78 n79 n80 n81 n82 n83 n84 n85 n86 n87 n88 n89 n90 n91 n92 n93 n94 n95 n96 n97 n98 n99 n100 n101 n102 n103 n104 n105 n106 n107 n108 n109 n110 n111 n112 n113 n114 n115 n116 n117 n118 n119 n120 n121 n122 n123 n124 n125 n126 n127 0 tap_string

* SOURCE
* Every group on, the core held at 0.4 V.
Vsource score 0 0.4
Xsource vdd score vdd vdd vdd vdd vdd 0 current_source

* STACK
* Held at 0.4 V, where the core sits, rather than fed a fixed current: at ff, 70 C a current
* that suits tt barely lifts the stack off its junctions' zero-bias leakage.
Vstack stack 0 0.4
Xstack stack smid 0 diode_stack

.control
set num_threads=1
op

* STRING UNITS
let total = 0
let squares = 0
let k = 0
while k < 127
  let next = k + 1
  set upper = "$&k"
  set lower = "$&next"
  let logstep = ln(v(n{$upper}) - v(n{$lower}))
  let total = total + logstep
  let squares = squares + logstep * logstep
  let k = k + 1
end
let logstep = ln(v(n127))
let total = total + logstep
let squares = squares + logstep * logstep
let mean = total / 128
let string_log_sigma = sqrt(squares / 128 - mean * mean)
echo "string_log_sigma = $&string_log_sigma"

* NATIVE UNITS
let total = 0
let squares = 0
let logunit = ln(abs(@m.xsource.xnb0.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xnb1.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xnb2.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xnb3.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn0_0.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn1_0.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn1_1.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn2_0.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn2_1.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn2_2.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn2_3.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn3_0.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn3_1.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn3_2.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn3_3.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn3_4.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn3_5.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn3_6.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn3_7.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_0.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_1.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_2.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_3.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_4.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_5.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_6.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_7.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_8.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_9.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_10.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_11.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_12.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_13.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_14.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let logunit = ln(abs(@m.xsource.xn4_15.msky130_fd_pr__nfet_05v0_nvt[id]))
let total = total + logunit
let squares = squares + logunit * logunit
let mean = total / 35
let source_log_sigma = sqrt(squares / 35 - mean * mean)
echo "source_log_sigma = $&source_log_sigma"

* STACK
* ln of its current at 0.4 V and that log's slope from 0.4 to 0.41 V, which turn the current's
* spread into a spread of the stack's voltage
let stack_log_current = ln(abs(i(Vstack)))
alter Vstack dc = 0.41
op
let stack_log_current = op1.stack_log_current
let stack_log_slope = (ln(abs(i(Vstack))) - stack_log_current) / 0.01
echo "stack_log_current = $&stack_log_current"
echo "stack_log_slope = $&stack_log_slope"
.endc

.end
