#------------------------------------------------------------------------------
# canary_dff_1.tcl   Conventional canary flip-flop layout
#------------------------------------------------------------------------------

namespace import cell::*
namespace import gate::*

begin canary_dff_1 52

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

# Offset latch: the two clock columns at x and x + 0.44 carry one clock on
# both rows each, and the two feedback devices on the storage output sit
# apart on their own diffusion, joined by li1 at contact level.  Returns the
# x of the input contacts, the clock landings and the output strap.
proc latch {x} {
    set u 1.47
    foreach c [list $x [expr {$x + 0.44}]] {
        pair_fet $c
        column $c
    }

    # feedback PMOS on the storage output, left
    set fp [expr {$x - 1.00}]
    fet pfet $fp $::p_w 0.15 1 $::cover
    cell::poly_wire $fp $::t2 $fp 1.72
    polycon $fp $::t2
    gate::to_vdd [expr {$x - 1.22}]
    li_wire [expr {$x - 0.78}] $::p_pad [expr {$x - 0.22}] $::p_pad

    # feedback NMOS and output inverter, right
    set fn [expr {$x + 1.44}]
    set inv [expr {$x + 1.88}]
    fet nfet $fn $::n_w 0.15 1 $::cover
    cell::poly_wire $fn 0.78 $fn $::t1
    polycon $fn $::t1
    pair_fet $inv
    column $inv
    set supply [expr {$x + 1.66}]
    gate::to_gnd $supply
    gate::to_vdd $supply
    li_wire [expr {$x + 0.66}] $::n_pad [expr {$x + 1.22}] $::n_pad

    # clock landings, jogged off the middle strap
    set clock_a [expr {$x - 0.20}]
    set clock_b [expr {$x + 0.64}]
    cell::poly_wire $x $u $clock_a $u
    polycon $clock_a $u
    cell::poly_wire [expr {$x + 0.44}] $::t1 $clock_b $::t1
    polycon $clock_b $::t1

    # storage node to the inverter, output back to the feedback NMOS
    set mid [expr {$x + 0.22}]
    set inv_pad [expr {$x + 1.68}]
    set out [expr {$x + 2.10}]
    through $mid
    cell::poly_wire $inv $u $inv_pad $u
    polycon $inv_pad $u
    li_wire $mid $::t2 $inv_pad $::t2
    cell::rect li [expr {$inv_pad - 0.165}] $::t2 [expr {$inv_pad + 0.085}] $u
    through $out
    li_wire $out $::t1 $fn $::t1

    # input contacts into the channel
    set in_n [expr {$x - 0.22}]
    set in_p [expr {$x + 0.66}]
    li_wire $in_n $::n_pad $in_n $::t1
    li_wire $in_p $::p_pad $in_p $::t3
    return [dict create in_n $in_n in_p $in_p clock_a $clock_a \
        clock_b $clock_b mid $mid out $out feedback $fp]
}

set slave  [latch 5.23]
set master [latch 9.11]
set shadow [latch 16.31]

#------------------------------------------------------------------------------
# Comparator
#------------------------------------------------------------------------------

set cmp 11.99
foreach k {0 1 2 3} {
    set x [expr {$cmp + 0.44 * $k}]
    pair_fet $x
    column $x
}
set err 14.31
pair_fet $err
column $err

#------------------------------------------------------------------------------
# Clock straps
#------------------------------------------------------------------------------

# clkb runs on met1 over the PMOS contacts and clkbb under the NMOS
# contacts, which leaves the middle of the channel to data straps.  Each
# clock landing is reached by a short vertical stub.
set clkb_y  2.22
set clkbb_y 0.50
via_li_m1 $clkb_x  $clkb_y
via_li_m1 $clkbb_x $clkbb_y

proc stub {x from to} {
    via_li_m1 $x $to
    m1_wire $x $from $x $to
}

# The slave takes the clocks the other way round from the master and
# shadow, so its stubs cross the channel.
foreach {latch first} [list $slave clkbb $master clkb $shadow clkb] {
    set a [dict get $latch clock_a]
    set b [dict get $latch clock_b]
    if {$first eq "clkb"} {
        stub $a $clkb_y  1.47
        stub $b $clkbb_y $t1
    } else {
        stub $a $clkbb_y 1.47
        stub $b $clkb_y  $t1
    }
}
m1_wire $clkb_x  $clkb_y  [dict get $shadow clock_a] $clkb_y
m1_wire $clkbb_x $clkbb_y [dict get $shadow clock_b] $clkbb_y

#------------------------------------------------------------------------------
# Data input and delay element
#------------------------------------------------------------------------------

# data input inverter; its landing also serves the first delay stage
set di      22.97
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
