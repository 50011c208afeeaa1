set units 128
set pitch 2.985                 ;# n-well 1.715 wide plus the 1.27 n-well spacing (nwell.2a)

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    port class inout
    port use signal
}

# UNIT
# Gate from x 0 to 0.5 over a 1 um diffusion, source on the left, drain on the right.
# The n-tap butts the source 0.3 um from the gate (poly.6), which keeps the well smallest.
proc unit {x} {
    rect nwell      [expr {$x - 0.77}] -0.18 [expr {$x + 0.945}] 1.18

    rect nsubdiff   [expr {$x - 0.59}] 0.0 [expr {$x - 0.3}] 1.0
    rect pdiff      [expr {$x - 0.3}] 0.0 [expr {$x + 0.765}] 1.0
    rect poly       [expr {$x + 0.0}] -0.13 [expr {$x + 0.5}] 1.485
    rect pfetlvt    [expr {$x + 0.0}] 0.0 [expr {$x + 0.5}] 1.0

    # contacts
    rect nsubdiffcont [expr {$x - 0.565}] 0.12 [expr {$x - 0.395}] 0.88
    rect pdcontact  [expr {$x - 0.225}] 0.1 [expr {$x - 0.055}] 0.9
    rect pdcontact  [expr {$x + 0.555}] 0.1 [expr {$x + 0.725}] 0.9
    rect polycont   [expr {$x + 0.165}] 1.235 [expr {$x + 0.335}] 1.405

    # source to body, gate to drain
    rect locali     [expr {$x - 0.565}] 0.02 [expr {$x - 0.055}] 0.98
    rect locali     [expr {$x + 0.555}] 0.02 [expr {$x + 0.725}] 1.405
    rect locali     [expr {$x + 0.085}] 1.235 [expr {$x + 0.725}] 1.405

    rect viali      [expr {$x - 0.395}] 0.415 [expr {$x - 0.225}] 0.585
    rect viali      [expr {$x + 0.555}] 0.415 [expr {$x + 0.725}] 0.585
}

load tap_string -silent
units internal
snap internal

# STRING
# Unit k sits at position k + 1, between the end dummies at 0 and units + 1.
for {set position 0} {$position <= $units + 1} {incr position} {
    unit [expr {$position * $pitch}]
}

# NODE WIRES
# The strap left of unit k carries n(k), and the first one also covers the top dummy.
rect metal1 -0.455 0.355 [expr {$pitch - 0.165}] 0.645
for {set k 1} {$k <= $units} {incr k} {
    rect metal1 [expr {$k * $pitch + 0.495}] 0.355 [expr {($k + 1) * $pitch - 0.165}] 0.645
}
set last [expr {($units + 1) * $pitch}]
rect metal1 [expr {$last - 0.455}] 0.355 [expr {$last + 1.2}] 0.645

# SUBSTRATE TAP ROW
set left -1.0
set right [expr {$last + 1.5}]
rect psubdiff $left -0.61 $right -0.31
rect psubdiffcont [expr {$left + 0.12}] -0.545 [expr {$right - 0.12}] -0.375
rect locali $left -0.61 $right -0.31
rect metal1 $left -0.62 $right -0.30
for {set position 0} {$position <= $units + 1} {incr position} {
    set x [expr {$position * $pitch + 0.165}]
    rect viali $x -0.545 [expr {$x + 0.17}] -0.375
}

# bottom dummy to vss
rect metal1 [expr {$last + 0.9}] -0.62 [expr {$last + 1.2}] 0.645

# PORTS
pin n0 0 metal1 1.0 0.355 1.5 0.645
for {set k 1} {$k < $units} {incr k} {
    set x [expr {$k * $pitch + 1.2}]
    pin n$k $k metal1 $x 0.355 [expr {$x + 0.5}] 0.645
}
pin vss $units metal1 $left -0.62 [expr {$left + 0.5}] -0.30

# OUTPUT
file mkdir build/layout
cd build/layout
save tap_string
gds write tap_string
cd ../..
quit -noprompt
