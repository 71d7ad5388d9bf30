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

# met1 tracks: the low one at the NMOS contacts, the high one at the PMOS
# contacts, and a through track between the upper clock strap and the high
# one, which takes no via
set m_low   0.50
set m_high  2.22
set m_pass  1.895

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

# met2 track nearest to x, where a pin's via can land
proc track {x} {
    set pitch 0.46
    expr {0.23 + $pitch * round(($x - 0.23) / $pitch)}
}

# met1 strap 0.14 wide, for runs between tracks that carry vias
proc m1_thin {x1 y1 x2 y2} {
    cell::rect m1 [expr {min($x1, $x2) - 0.07}] [expr {min($y1, $y2) - 0.07}] \
                  [expr {max($x1, $x2) + 0.07}] [expr {max($y1, $y2) + 0.07}]
}

#------------------------------------------------------------------------------
# Latch
#------------------------------------------------------------------------------

# Offset latch: the clock columns at x and x + 0.44 carry one clock on both
# rows each, and the feedback devices on the output sit on opposite ends.
# The feedback PMOS shares the PMOS contact beside the clock columns and
# lands outwards, above the first clock landing.  The input reaches its
# NMOS contact through a riser beyond the feedback PMOS and its PMOS contact
# on the upper met1 strap, and the output reaches the feedback PMOS on the
# middle strap, which leaves the lower strap free across the latch.  Both
# variants land the first clock low; the normal variant takes it up to the
# upper strap and lands its second clock low too, the slave's variant lands
# its second clock high.  A direction of -1 mirrors the latch about x.  With
# two fingers the inverter takes a second gate beyond the output and ends
# on a supply contact, which a neighbour may share, and the two gates join
# under the output strap.
proc latch {x variant dir {fingers 1}} {
    set at [list apply {{x dir offset} {expr {$x + $dir * $offset}}} $x $dir]
    set u 1.47
    foreach c [list $x [{*}$at 0.44]] { pair_fet $c; column $c }
    set fp   [{*}$at -0.44]
    set fpad [{*}$at -0.62]
    fet pfet $fp $::p_w 0.15 1 $::cover
    cell::poly_wire $fp 1.72 $fp $u $fpad $u
    polycon $fpad $u
    li_wire $fpad $u $fpad $::t2
    gate::to_vdd [{*}$at -0.66]
    set fn  [{*}$at 1.44]
    set inv [{*}$at 1.88]
    fet nfet $fn $::n_w 0.15 1 $::cover
    pair_fet $inv; column $inv
    set supply [{*}$at 1.66]
    gate::to_gnd $supply; gate::to_vdd $supply
    li_wire [{*}$at 0.66] $::n_pad [{*}$at 1.22] $::n_pad
    set mid     [{*}$at 0.22]
    set inv_pad [{*}$at 1.68]
    set out     [{*}$at 2.10]
    through $mid
    cell::poly_wire $inv $u $inv_pad $u
    polycon $inv_pad $u
    cell::rect li [{*}$at 1.515] $::t2 [{*}$at 1.765] $u
    through $out
    if {$fingers == 2} {
        set inv2 [{*}$at 2.32]
        pair_fet $inv2; column $inv2
        set edge [{*}$at 2.54]
        gate::to_gnd $edge; gate::to_vdd $edge
        cell::poly_wire $inv2 $u $inv $u
    }
    set clock_a [{*}$at -0.20]
    set clock_b [{*}$at 0.64]
    cell::poly_wire $x $::t1 $clock_a $::t1
    polycon $clock_a $::t1
    if {$variant eq "normal"} {
        li_wire $clock_a $::t1 $clock_a $::t3
        cell::poly_wire [{*}$at 0.44] $::t1 $clock_b $::t1
        polycon $clock_b $::t1
        li_wire $mid $::t2 $inv_pad $::t2
        cell::poly_wire $fn 0.78 $fn $::t1
        polycon $fn $::t1
        li_wire $out $::t1 $fn $::t1
        set hi $clock_a; set lo $clock_b
    } else {
        set ub 1.525
        cell::poly_wire [{*}$at 0.44] $ub $clock_b $ub
        polycon $clock_b $ub
        li_wire $clock_b $ub $clock_b $::t3
        set jog [{*}$at 1.04]
        li_wire $mid $::t1 $jog $::t1 $jog $::t2 $inv_pad $::t2
        set fnx [{*}$at 1.46]
        cell::poly_wire $fn 0.78 $fn $::t1 $fnx $::t1
        polycon $fnx $::t1
        li_wire $out $::t1 $fnx $::t1
        set hi $clock_b; set lo $clock_a
    }

    # clock vias
    via_li_m1 $hi $::t3
    via_li_m1 $lo $::t1

    # input riser, strap to the PMOS input and NMOS level to the NMOS input
    set riser [{*}$at -1.05]
    set in_n  [{*}$at -0.22]
    set in_p  [{*}$at 0.66]
    li_wire $riser 2.22 $riser $::n_pad $in_n $::n_pad
    via_li_m1 $riser 2.22
    via_li_m1 $in_p 2.22
    m1_wire $riser 2.22 $in_p 2.22

    # output to the feedback PMOS on the middle strap
    via_li_m1 $fpad $::t2
    via_li_m1 $out $::t2
    m1_thin $fpad $::t2 $out $::t2
    return [dict create riser $riser out $out inv $inv fp $fpad in_p $in_p \
        hi $hi lo $lo mid $mid edge [{*}$at 2.54]]
}

#------------------------------------------------------------------------------
# Clock buffer
#------------------------------------------------------------------------------

# [VGND] ck1b [clkb] ck1 [VGND] ck2 [clkbb] ck2b [VGND] on one island, each
# stage's two gates bridged under its output strap.
set ck_left  0.28
set ck1b     [expr {$ck_left + 0.22}]
set clkb_x   [expr {$ck_left + 0.44}]
set ck1      [expr {$ck_left + 0.66}]
set ck_mid   [expr {$ck_left + 0.88}]
set ck2      [expr {$ck_left + 1.10}]
set clkbb_x  [expr {$ck_left + 1.32}]
set ck2b     [expr {$ck_left + 1.54}]
set ck_right [expr {$ck_left + 1.76}]
foreach x [list $ck1b $ck1 $ck2 $ck2b] {
    pair_fet $x
    column $x
}
foreach x [list $ck_left $ck_mid $ck_right] {
    gate::to_gnd $x
    gate::to_vdd $x
}

# CLK lands on the left supply column and reaches its pin at the cell edge
set clk_pad [expr {$ck1b - 0.20}]
set clk_pin 0.23
poly_wire $clk_pad $t2 $ck1 $t2
polycon $clk_pad $t2
rect li [expr {$clk_pin - 0.085}] 1.105 [expr {$clk_pad + 0.165}] 1.355

# clkb to the second stage; clkbb steps round that landing
through $clkb_x
polycon $ck2 $t2
poly_wire $ck2 $t2 $ck2b $t2
li_wire $clkb_x $t2 $ck2 $t2
set clkbb_jog [expr {$clkbb_x + 0.34}]
li_wire $clkbb_x $n_pad $clkbb_x $t1 $clkbb_jog $t1 $clkbb_jog $t3 \
    $clkbb_x $t3 $clkbb_x $p_pad

#------------------------------------------------------------------------------
# Output inverter
#------------------------------------------------------------------------------

# Landing on the right, where sq arrives on li from the slave, and the
# output on the left with its pin on the next met2 track.
set q_out   [expr {$ck_right + 0.56}]
set q_inv   [expr {$q_out + 0.22}]
set q_sup   [expr {$q_out + 0.44}]
set q_pad   [expr {$q_inv + 0.20}]
set q_pin   [expr {$q_out - 0.07}]
fet nfet $q_inv 0.52 0.15 1 80
fet pfet $q_inv 0.84 0.15 1 25
poly_wire $q_inv 0.8 $q_inv 1.6
poly_wire $q_inv $t2 $q_pad $t2
polycon $q_pad $t2
li_wire $q_out 0.50 $q_out 2.21 $q_pin 2.21
gate::to_gnd $q_sup
gate::to_vdd $q_sup

#------------------------------------------------------------------------------
# Latches
#------------------------------------------------------------------------------

set slave  [latch [expr {$q_sup + 0.56 + 2.54}] slave -1 2]
set master [latch [expr {[dict get $slave riser] + 0.43 + 1.05}] normal 1 2]

# mq from the master's middle strap to the slave's input riser
set slave_in [dict get $slave riser]
via_li_m1 $slave_in $t2

# sq on the middle li track to the output inverter
li_wire $q_pad $t2 [dict get $slave out] $t2

#------------------------------------------------------------------------------
# Comparator
#------------------------------------------------------------------------------

# The ERR_PRE inverter shares the master's edge supply contact, and the
# AOI22 follows as two diffusion pairs with a gap between them.  The left
# pair holds the mn and hq devices, the right pair the mq and hn devices.
# mn reaches the left pair on the low met1 strap, because the inverter's
# gate blocks the poly from the master.  hn arrives as poly from the shadow
# inverter.  mq and hq come on the middle met1 strap from either side.  mq
# lands low on its own column; hq drops at the right pair's end, crosses the
# pair on the upper li track to a landing in the gap and goes on to its
# column as poly.
set err     [expr {[dict get $master edge] + 0.22}]
set err_out [expr {$err + 0.22}]
set err_pin [track [expr {$err_out + 0.10}]]
set xn_pad  [expr {$err_out + 0.42}]
set mn_via  [expr {$err_out + 0.34}]
set cmp_a   [expr {$mn_via + 0.34}]
set mn_col  [expr {$cmp_a + 0.22}]
set cmp_b   [expr {$cmp_a + 0.44}]
set hq_col  [expr {$cmp_a + 0.66}]
set cmp_c   [expr {$cmp_a + 0.88}]
set hq_pad  [expr {$cmp_c + 0.42}]
set hq_y    1.52
set cmp_d   [expr {$hq_pad + 0.20}]
set mq_col  [expr {$cmp_d + 0.22}]
set cmp_e   [expr {$cmp_d + 0.44}]
set hn_col  [expr {$cmp_d + 0.66}]
set cmp_f   [expr {$cmp_d + 0.88}]
set shadow  [latch [expr {$cmp_f + 2.87}] normal -1]
foreach x [list $err $mn_col $hq_col $mq_col $hn_col] {
    pair_fet $x
    column $x
}

# ERR_PRE inverter, xn landing beyond its output strap
through $err_out
poly_wire $err $hq_y $xn_pad $hq_y
polycon $xn_pad $hq_y
# The pin's met1 stub sits on the high strap, clear of db on the through
# track below, and is drawn long enough for the met1 minimum area.
via_li_m1 $err_pin $m_high
m1_wire [expr {$err_pin - 0.07}] $m_high [expr {$err_pin + 0.07}] $m_high

# left pair: [VGND] mn [xb] hq [xn] below, [xn] mn [xp] hq [xn] above
gate::to_gnd $cmp_a
li_wire $xn_pad $hq_y $cmp_a $hq_y $cmp_a $p_pad
li_wire $cmp_a $t3 $cmp_c $t3
through $cmp_c
via_li_m1 $cmp_c $m_low
via_li_m1 $cmp_b $m_high

# right pair: [VGND] mq [xa] hn [xn] below, [xp] mq [VPWR] hn [xp] above
gate::to_gnd $cmp_d
gate::to_vdd $cmp_e
via_li_m1 $cmp_d $m_high
via_li_m1 $cmp_f $m_low
via_li_m1 $cmp_f $m_high

# xp above and xn below across both pairs
m1_wire $cmp_b $m_high $cmp_f $m_high
m1_thin $cmp_c $m_low $cmp_f $m_low

# mn from the master's middle contact, landing on its own column
set mn_src [dict get $master mid]
via_li_m1 $mn_src $m_low
m1_thin $mn_src $m_low $mn_via $m_low
via_li_m1 $mn_via $m_low
li_wire $mn_via $m_low $mn_via $t1 $mn_col $t1
polycon $mn_col $t1

# mq landing on its column, hq landing in the gap
polycon $mq_col $t1
li_wire $mq_col $t1 $mq_col $t2
via_li_m1 $mq_col $t2
polycon $hq_pad $hq_y
poly_wire $hq_col $hq_y $hq_pad $hq_y
via_li_m1 $cmp_f $t2
li_wire $cmp_f $t2 $cmp_f $t3 $hq_pad $t3 $hq_pad $hq_y

# mq on the master's middle strap, from the slave riser to its landing
m1_thin $slave_in $t2 $mq_col $t2

# hn from the shadow inverter's gate, under the shadow output strap
poly_wire [dict get $shadow inv] $t2 $hn_col $t2

# hq on the shadow's middle strap
m1_thin $cmp_f $t2 [dict get $shadow out] $t2

#------------------------------------------------------------------------------
# Data input and delay element
#------------------------------------------------------------------------------

# Two islands: stages three and two around one supply contact, then stage
# one and the data input inverter around another.  Each stacked stage lands
# its two gates with one pad between them.
set db_x    [expr {[dict get $shadow riser] + 3.40}]
set di      [expr {$db_x - 0.22}]
set in_gnd  [expr {$db_x - 0.44}]
set a1      [expr {$db_x - 0.66}]
set e1_x    [expr {$db_x - 0.88}]
set b1      [expr {$db_x - 1.10}]
set d1_x    [expr {$db_x - 1.32}]
set d2_x    [expr {$d1_x - 0.56}]
set b2      [expr {$d2_x - 0.22}]
set e2_x    [expr {$d2_x - 0.44}]
set a2      [expr {$d2_x - 0.66}]
set dly_gnd [expr {$d2_x - 0.88}]
set g3      [expr {$d2_x - 1.10}]
set dd_x    [expr {$d2_x - 1.32}]
foreach x [list $di $a1 $b1] {
    pair_fet $x
    column $x
}

# The PMOS of stages two and three are narrower, so that a rising D is
# delayed nearly as long as a falling one.  Their gates end higher, so the
# columns reach further up.
set dly_p_w 0.52
foreach x [list $b2 $a2 $g3] {
    fet nfet $x $n_w 0.15 1 $cover
    fet pfet $x $dly_p_w 0.15 1 $cover
    poly_wire $x 0.78 $x 1.84
}

foreach x [list $in_gnd $dly_gnd] {
    gate::to_gnd $x
    gate::to_vdd $x
}

# D on stage one and the input inverter, with its pin beside the landing
set d_pin   [track [expr {$db_x - 0.65}]]
bridge_pad $b1 $a1 $t2
rect li [expr {$e1_x - 0.165}] 1.105 [expr {$d_pin + 0.085}] 1.355
poly_wire $a1 $t2 $di $t2
through $db_x

# second input finger beyond db, its gate bridged under the db strap
set di2     [expr {$db_x + 0.22}]
set in_edge [expr {$db_x + 0.44}]
pair_fet $di2
column $di2
poly_wire $di $t2 $di2 $t2
gate::to_gnd $in_edge
gate::to_vdd $in_edge

# d1 along the middle track to stage two
through $d1_x
bridge_pad $a2 $b2 $t2
li_wire $d1_x $t2 $e2_x $t2

# d2 on both outer tracks to stage three, past the stage two landing
polycon $g3 $t2
li_wire $d2_x $n_pad $d2_x $t1 $g3 $t1 $g3 $t3 $d2_x $t3 $d2_x $p_pad

# dd joins the shadow's input riser beside it over both contacts.  A strap
# through the channel at dd would sit too close to the stage three landing.
set dd_riser [dict get $shadow riser]
rect li $dd_riser 0.26 $dd_x 0.63
rect li $dd_riser 1.905 $dd_x 2.425

#------------------------------------------------------------------------------
# db across the shadow and the comparator
#------------------------------------------------------------------------------

# db leaves the input inverter on the low strap, which is free across the
# shadow, climbs beside the shadow output to the high strap and steps down
# to the through track, which passes under the xp vias and the ERR_PRE pin.
# It steps back up over the master's edge contact and joins the master's
# PMOS input on the high strap.
set db_rise [expr {$cmp_f + 0.43}]
set db_drop [dict get $master edge]
via_li_m1 $db_x $m_low
m1_thin $db_rise $m_low $db_x $m_low
via_li_m1 $db_rise $m_low
li_wire $db_rise $m_low $db_rise $m_high
via_li_m1 $db_rise $m_high
m1_thin $db_rise $m_high $db_rise $m_pass
m1_thin $db_rise $m_pass $db_drop $m_pass
m1_thin $db_drop $m_pass $db_drop 2.22
m1_thin $db_drop 2.22 [dict get $master in_p] 2.22

#------------------------------------------------------------------------------
# Clock straps
#------------------------------------------------------------------------------

# Both clock phases run on met1 inside the channel, clkb over the upper
# landing track and clkbb over the lower one, so every latch clock landing
# takes its via straight onto a strap.
via_li_m1 $clkb_x  $t3
via_li_m1 $clkbb_x $t1
set clock_end [expr {max([dict get $shadow hi], [dict get $shadow lo])}]
m1_thin $clkb_x  $t3 $clock_end $t3
m1_thin $clkbb_x $t1 $clock_end $t1

#------------------------------------------------------------------------------
# Pins
#------------------------------------------------------------------------------

pin CLK     $clk_pin 1.19 input
pin D       $d_pin   1.19 input
pin ERR_PRE $err_pin 2.21 output
pin Q       $q_pin   2.21 output

finish $out_dir
