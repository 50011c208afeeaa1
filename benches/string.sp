terpico tap string: tap steps under mismatch and division at 0 and 70 C

* CORE
* The string alone, hung from a stiff core node at the window's middle. The division does not
* depend on the core voltage, and a real core would only add its own slope.
.param vcore=0.37
Vcore n0 0 {vcore}

* START
* Newton needs the ideal division as its first guess, because the units carry only fA at ss, 0 C.
.nodeset v(n1)={vcore*127/128} v(n2)={vcore*126/128} v(n3)={vcore*125/128} v(n4)={vcore*124/128} v(n5)={vcore*123/128} v(n6)={vcore*122/128}
+ v(n7)={vcore*121/128} v(n8)={vcore*120/128} v(n9)={vcore*119/128} v(n10)={vcore*118/128} v(n11)={vcore*117/128} v(n12)={vcore*116/128}
+ v(n13)={vcore*115/128} v(n14)={vcore*114/128} v(n15)={vcore*113/128} v(n16)={vcore*112/128} v(n17)={vcore*111/128} v(n18)={vcore*110/128}
+ v(n19)={vcore*109/128} v(n20)={vcore*108/128} v(n21)={vcore*107/128} v(n22)={vcore*106/128} v(n23)={vcore*105/128} v(n24)={vcore*104/128}
+ v(n25)={vcore*103/128} v(n26)={vcore*102/128} v(n27)={vcore*101/128} v(n28)={vcore*100/128} v(n29)={vcore*99/128} v(n30)={vcore*98/128}
+ v(n31)={vcore*97/128} v(n32)={vcore*96/128} v(n33)={vcore*95/128} v(n34)={vcore*94/128} v(n35)={vcore*93/128} v(n36)={vcore*92/128}
+ v(n37)={vcore*91/128} v(n38)={vcore*90/128} v(n39)={vcore*89/128} v(n40)={vcore*88/128} v(n41)={vcore*87/128} v(n42)={vcore*86/128}
+ v(n43)={vcore*85/128} v(n44)={vcore*84/128} v(n45)={vcore*83/128} v(n46)={vcore*82/128} v(n47)={vcore*81/128} v(n48)={vcore*80/128}
+ v(n49)={vcore*79/128} v(n50)={vcore*78/128} v(n51)={vcore*77/128} v(n52)={vcore*76/128} v(n53)={vcore*75/128} v(n54)={vcore*74/128}
+ v(n55)={vcore*73/128} v(n56)={vcore*72/128} v(n57)={vcore*71/128} v(n58)={vcore*70/128} v(n59)={vcore*69/128} v(n60)={vcore*68/128}
+ v(n61)={vcore*67/128} v(n62)={vcore*66/128} v(n63)={vcore*65/128} v(n64)={vcore*64/128} v(n65)={vcore*63/128} v(n66)={vcore*62/128}
+ v(n67)={vcore*61/128} v(n68)={vcore*60/128} v(n69)={vcore*59/128} v(n70)={vcore*58/128} v(n71)={vcore*57/128} v(n72)={vcore*56/128}
+ v(n73)={vcore*55/128} v(n74)={vcore*54/128} v(n75)={vcore*53/128} v(n76)={vcore*52/128} v(n77)={vcore*51/128} v(n78)={vcore*50/128}
+ v(n79)={vcore*49/128} v(n80)={vcore*48/128} v(n81)={vcore*47/128} v(n82)={vcore*46/128} v(n83)={vcore*45/128} v(n84)={vcore*44/128}
+ v(n85)={vcore*43/128} v(n86)={vcore*42/128} v(n87)={vcore*41/128} v(n88)={vcore*40/128} v(n89)={vcore*39/128} v(n90)={vcore*38/128}
+ v(n91)={vcore*37/128} v(n92)={vcore*36/128} v(n93)={vcore*35/128} v(n94)={vcore*34/128} v(n95)={vcore*33/128} v(n96)={vcore*32/128}
+ v(n97)={vcore*31/128} v(n98)={vcore*30/128} v(n99)={vcore*29/128} v(n100)={vcore*28/128} v(n101)={vcore*27/128} v(n102)={vcore*26/128}
+ v(n103)={vcore*25/128} v(n104)={vcore*24/128} v(n105)={vcore*23/128} v(n106)={vcore*22/128} v(n107)={vcore*21/128} v(n108)={vcore*20/128}
+ v(n109)={vcore*19/128} v(n110)={vcore*18/128} v(n111)={vcore*17/128} v(n112)={vcore*16/128} v(n113)={vcore*15/128} v(n114)={vcore*14/128}
+ v(n115)={vcore*13/128} v(n116)={vcore*12/128} v(n117)={vcore*11/128} v(n118)={vcore*10/128} v(n119)={vcore*9/128} v(n120)={vcore*8/128}
+ v(n121)={vcore*7/128} v(n122)={vcore*6/128} v(n123)={vcore*5/128} v(n124)={vcore*4/128} v(n125)={vcore*3/128} v(n126)={vcore*2/128}
+ v(n127)={vcore*1/128}

* DUT
Xstring n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24
+ n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48
+ n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 n64 n65 n66 n67 n68 n69 n70 n71 n72
+ n73 n74 n75 n76 n77 n78 n79 n80 n81 n82 n83 n84 n85 n86 n87 n88 n89 n90 n91 n92 n93 n94 n95 n96
+ n97 n98 n99 n100 n101 n102 n103 n104 n105 n106 n107 n108 n109 n110 n111 n112 n113 n114 n115
+ n116 n117 n118 n119 n120 n121 n122 n123 n124 n125 n126 n127 0 tap_string

.control
set num_threads=1

* STEPS AT THE BENCH TEMPERATURE
* The 64 selectable taps are n0 to n63, so 63 steps lie between them.
destroy all
op
let largest = 0
let total = 0
let k = 0
while k < 63
  let next = k + 1
  set upper = "$&k"
  set lower = "$&next"
  let step = v(n{$upper}) - v(n{$lower})
  let total = total + step
  if step > largest
    let largest = step
  end
  let k = k + 1
end
let mean_step_mv = total / 63 * 1000
let step_ratio = largest / (total / 63)
echo "mean_step_mv = $&mean_step_mv"
echo "step_ratio = $&step_ratio"

* DIVISION AT 0 AND 70 C
* Worst tap of the selectable 64 against vcore (128 - k)/128, in uV.
foreach celsius 0 70
  destroy all
  option temp=$celsius
  op
  let worst = 0
  let k = 0
  while k < 64
    set node = "$&k"
    let error = abs(v(n{$node}) - v(n0) * (128 - k) / 128) * 1e6
    if error > worst
      let worst = error
    end
    let k = k + 1
  end
  echo "division_error_{$celsius}c_uv = $&worst"
  let string_pa = -i(vcore) * 1e12
  echo "string_{$celsius}c_pa = $&string_pa"
end
.endc

.end
