#------------------------------------------------------------------------------
# errcol4_1.tcl   Four-input OR of error predictions
#------------------------------------------------------------------------------

namespace import cell::*
namespace import gate::*

begin errcol4_1 10

# groups
set nor_ab  [nor2  0.60]
set nand    [nand2 2.05]
set nor_cd  [nor2  3.50 1]

set pad_y   $gate::pad_y
set upper_y $gate::upper_y

# n1 and n2 run above the landings to the NAND's outer landings
set n1_pad [dict get $nand a]
li_wire [dict get $nor_ab out] $upper_y $n1_pad $upper_y $n1_pad $pad_y
set n2_pad [dict get $nand b]
li_wire [dict get $nor_cd out] $upper_y $n2_pad $upper_y $n2_pad $pad_y

# pins
pin A [dict get $nor_ab a] $pad_y input
pin B [dict get $nor_ab b] $pad_y input
pin C [dict get $nor_cd a] $pad_y input
pin D [dict get $nor_cd b] $pad_y input
pin X [dict get $nand out] $pad_y output

finish $out_dir
