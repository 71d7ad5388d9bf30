#------------------------------------------------------------------------------
# canary_dff_1.tcl   Conventional canary flip-flop layout
#------------------------------------------------------------------------------

namespace import cell::*
namespace import gate::*

begin canary_dff_1 50

# device rows and channel tracks
set n_w     0.42
set p_w     0.64
set cover   70
set n_pad   0.45
set p_pad   2.15
set t1      0.93
set t2      1.27
set t3      1.61

# One gate column through the channel, from the NMOS poly to the PMOS poly.
proc column {x} {
    cell::poly_wire $x 0.78 $x 1.72
}

proc pair_fet {x} {
    fet nfet $x $::n_w 0.15 1 $::cover
    fet pfet $x $::p_w 0.15 1 $::cover
}

# drain strap from the NMOS contact to the PMOS contact
proc through {x} {
    li_wire $x $::n_pad $x $::p_pad
}

# Fill the poly between two bridged columns under their landing, so that
# the landing pad leaves no notch against either column.
proc bridge_pad {left right y} {
    cell::rect poly [expr {$left - 0.075}] [expr {$y - 0.165}] \
                    [expr {$right + 0.075}] [expr {$y + 0.165}]
    cell::polycon [expr {($left + $right) / 2.0}] $y
}

#------------------------------------------------------------------------------
# Clock buffer
#------------------------------------------------------------------------------

set ck1     1.33
set ck2     [expr {$ck1 + 0.44}]
set clkb_x  [expr {$ck1 - 0.22}]
set ck_gnd  [expr {$ck1 + 0.22}]
set clkbb_x [expr {$ck2 + 0.22}]
pair_fet $ck1
pair_fet $ck2
column $ck1
column $ck2
gate::to_gnd $ck_gnd
gate::to_vdd $ck_gnd

# CLK lands left of the clkb strap, its poly running under it
set clk_pad [expr {$ck1 - 0.64}]
poly_wire $clk_pad $t2 $ck1 $t2
polycon $clk_pad $t2

# clkb to the second stage; clkbb steps round that landing
through $clkb_x
polycon $ck2 $t2
li_wire $clkb_x $t2 $ck2 $t2
set clkbb_jog [expr {$clkbb_x + 0.34}]
li_wire $clkbb_x $n_pad $clkbb_x $t1 $clkbb_jog $t1 $clkbb_jog $t3 \
    $clkbb_x $t3 $clkbb_x $p_pad

#------------------------------------------------------------------------------
# Output inverter
#------------------------------------------------------------------------------

set q_inv [inverter 3.23]

#------------------------------------------------------------------------------
# Data input and delay element
#------------------------------------------------------------------------------

# data input inverter; its landing also serves the first delay stage
set di      22.05
set di_gnd  [expr {$di - 0.22}]
set db_x    [expr {$di + 0.22}]
set d_pad   [expr {$di - 0.2}]
pair_fet $di
column $di
gate::to_gnd $di_gnd
gate::to_vdd $di_gnd
through $db_x
polycon $d_pad $t2

# stages one and two around a shared supply contact
set d1_x    [expr {$di_gnd - 0.56}]
set b1      [expr {$d1_x - 0.22}]
set a1      [expr {$d1_x - 0.66}]
set dly_gnd [expr {$d1_x - 0.88}]
set a2      [expr {$d1_x - 1.10}]
set e2_x    [expr {$d1_x - 1.32}]
set b2      [expr {$d1_x - 1.54}]
set d2_x    [expr {$d1_x - 1.76}]
foreach x [list $b1 $a1 $a2 $b2] {
    pair_fet $x
    column $x
}
gate::to_gnd $dly_gnd
gate::to_vdd $dly_gnd
poly_wire $a1 $t2 $di $t2
through $d1_x
bridge_pad $b2 $a2 $t2
li_wire $d1_x $t3 $e2_x $t3 $e2_x $t2
through $d2_x

# stage three
set e3_gnd  [expr {$d2_x - 0.56}]
set a3      [expr {$e3_gnd - 0.22}]
set e3_x    [expr {$e3_gnd - 0.44}]
set b3      [expr {$e3_gnd - 0.66}]
set dd_x    [expr {$e3_gnd - 0.88}]
foreach x [list $a3 $b3] {
    pair_fet $x
    column $x
}
gate::to_gnd $e3_gnd
gate::to_vdd $e3_gnd
bridge_pad $b3 $a3 $t2
li_wire $d2_x $t2 $e3_x $t2
through $dd_x

#------------------------------------------------------------------------------
# Pins
#------------------------------------------------------------------------------

pin CLK $clk_pad                1.19 input
pin D   $d_pad                  1.19 input
pin Q   [dict get $q_inv out]   1.19 output

finish $out_dir
