#------------------------------------------------------------------------------
# errhold_lat_1.tcl   Positive latch that holds the error prediction
#------------------------------------------------------------------------------

namespace import cell::*
namespace import gate::*

begin errhold_lat_1 16

# groups: set and reset NANDs, the cross-coupled pair, output inverter
set nand_r  [nand2 0.60]
set nand_s  [nand2 2.05]
set nand_q  [nand2 3.50]
set nand_qb [nand2 4.95]
set out_inv [inverter 6.40]

set pad_y   $gate::pad_y
set upper_y $gate::upper_y
set lower_y $gate::lower_y

# s to both neighbours, above the landings, through the middle column
li_wire [dict get $nand_r b] $pad_y [dict get $nand_r b] $upper_y \
    [dict get $nand_q a] $upper_y [dict get $nand_q a] $pad_y

# hold below the landings, into the last NAND
li_wire [dict get $nand_q end] $lower_y [dict get $nand_qb a] $lower_y \
    [dict get $nand_qb a] $pad_y

# holdb back to the cross-coupled NAND and on to the output inverter
li_wire [dict get $nand_q b] $pad_y [dict get $nand_q b] $upper_y \
    [dict get $out_inv in] $upper_y [dict get $out_inv in] $pad_y

# GATE and r need metal1, because both must pass a NAND's output column
set gate_a [dict get $nand_r a]
set gate_b [dict get $nand_s a]
via_li_m1 $gate_a $pad_y
via_li_m1 $gate_b $pad_y
m1_wire $gate_a $pad_y $gate_b $pad_y

set r_strap_y 1.70
set r [dict get $nand_r out]
set r_pad [dict get $nand_qb b]
via_li_m1 $r $r_strap_y
via_li_m1 $r_pad $pad_y
m1_wire $r $r_strap_y $r_pad $r_strap_y $r_pad $pad_y

# pins
pin D    [dict get $nand_s b] $pad_y input
pin GATE $gate_b $pad_y input
pin Q    [dict get $out_inv out] $pad_y output

finish $out_dir
