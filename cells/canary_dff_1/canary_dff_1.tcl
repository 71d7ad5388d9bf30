#------------------------------------------------------------------------------
# canary_dff_1.tcl   Conventional canary flip-flop layout
#------------------------------------------------------------------------------

namespace import cell::*
namespace import gate::*

begin canary_dff_1 54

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
# Latches
#------------------------------------------------------------------------------

# Offset latch: the clock columns at x and x + 0.44 carry one clock on both
# rows each, and the feedback devices on the output sit apart on their own
# diffusion.  The input reaches its NMOS contact through a riser left of
# the feedback PMOS and its PMOS contact on the upper met1 strap, and the
# output reaches the feedback PMOS on the middle strap, which leaves the
# lower strap free across the latch.  The normal variant lands its first
# clock high and its second low; the slave's variant the other way round.
proc latch {x variant} {
    set u 1.47
    foreach c [list $x [expr {$x + 0.44}]] { pair_fet $c; column $c }
    set fp [expr {$x - 1.00}]
    fet pfet $fp $::p_w 0.15 1 $::cover
    cell::poly_wire $fp $::t2 $fp 1.72
    polycon $fp $::t2
    gate::to_vdd [expr {$x - 1.22}]
    li_wire [expr {$x - 0.78}] $::p_pad [expr {$x - 0.22}] $::p_pad
    set fn [expr {$x + 1.44}]
    set inv [expr {$x + 1.88}]
    fet nfet $fn $::n_w 0.15 1 $::cover
    pair_fet $inv; column $inv
    set supply [expr {$x + 1.66}]
    gate::to_gnd $supply; gate::to_vdd $supply
    li_wire [expr {$x + 0.66}] $::n_pad [expr {$x + 1.22}] $::n_pad
    set mid [expr {$x + 0.22}]
    set inv_pad [expr {$x + 1.68}]
    set out [expr {$x + 2.10}]
    through $mid
    cell::poly_wire $inv $u $inv_pad $u
    polycon $inv_pad $u
    cell::rect li [expr {$inv_pad - 0.165}] $::t2 [expr {$inv_pad + 0.085}] $u
    through $out
    set clock_a [expr {$x - 0.20}]
    set clock_b [expr {$x + 0.64}]
    if {$variant eq "normal"} {
        cell::poly_wire $x $u $clock_a $u
        polycon $clock_a $u
        li_wire $clock_a $u $clock_a $::t3
        cell::poly_wire [expr {$x + 0.44}] $::t1 $clock_b $::t1
        polycon $clock_b $::t1
        li_wire $mid $::t2 $inv_pad $::t2
        set fnx $fn
        cell::poly_wire $fn 0.78 $fn $::t1
        polycon $fn $::t1
        li_wire $out $::t1 $fn $::t1
        set hi $clock_a; set lo $clock_b
    } else {
        cell::poly_wire $x $::t1 $clock_a $::t1
        polycon $clock_a $::t1
        set ub 1.525
        cell::poly_wire [expr {$x + 0.44}] $ub $clock_b $ub
        polycon $clock_b $ub
        li_wire $clock_b $ub $clock_b $::t3
        set jog [expr {$x + 1.04}]
        li_wire $mid $::t1 $jog $::t1 $jog $::t2 $inv_pad $::t2
        set fnx [expr {$fn + 0.02}]
        cell::poly_wire $fn 0.78 $fn $::t1 $fnx $::t1
        polycon $fnx $::t1
        li_wire $out $::t1 $fnx $::t1
        set hi $clock_b; set lo $clock_a
    }
    # clock vias
    via_li_m1 $hi $::t3
    via_li_m1 $lo $::t1
    # input: riser left of the feedback PMOS, T strap to in_p, NMOS level to in_n
    set riser [expr {$x - 1.56}]
    set in_n [expr {$x - 0.22}]
    set in_p [expr {$x + 0.66}]
    li_wire $riser 2.22 $riser $::n_pad $in_n $::n_pad
    via_li_m1 $riser 2.22
    via_li_m1 $in_p 2.22
    m1_wire $riser 2.22 $in_p 2.22
    # output to the feedback PMOS on the middle strap
    via_li_m1 $fp $::t2
    via_li_m1 $out $::t2
    cell::rect m1 $fp [expr {$::t2 - 0.07}] $out [expr {$::t2 + 0.07}]
    return [dict create riser $riser out $out mid $mid hi $hi lo $lo]
}

set slave  [latch 5.69 slave]
set master [latch 9.69 normal]
set shadow [latch 17.05 normal]

#------------------------------------------------------------------------------
# Comparator
#------------------------------------------------------------------------------

set cmp 12.57
foreach k {0 1 2 3} {
    set x [expr {$cmp + 0.44 * $k}]
    pair_fet $x
    column $x
}
set err 14.89
pair_fet $err
column $err

#------------------------------------------------------------------------------
# Clock straps
#------------------------------------------------------------------------------

# Both clock phases run on met1 inside the channel, clkb over the upper
# landing track and clkbb over the lower one, so every latch clock landing
# takes its via straight onto a strap.
set clkb_y  $t3
set clkbb_y $t1
via_li_m1 $clkb_x  $clkb_y
via_li_m1 $clkbb_x $clkbb_y
set clock_end [expr {[dict get $shadow out] - 0.30}]
rect m1 $clkb_x  [expr {$clkb_y - 0.07}]  $clock_end [expr {$clkb_y + 0.07}]
rect m1 $clkbb_x [expr {$clkbb_y - 0.07}] $clock_end [expr {$clkbb_y + 0.07}]

#------------------------------------------------------------------------------
# Data input and delay element
#------------------------------------------------------------------------------

# data input inverter; its landing also serves the first delay stage
set di      23.71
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
