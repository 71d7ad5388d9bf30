#------------------------------------------------------------------------------
# inverter_1.tcl   Smallest cell that the template procedures build
#------------------------------------------------------------------------------

namespace import cell::*
namespace import gate::*

begin inverter_1 3

set inv [inverter 0.60]
pin A [dict get $inv in]  $gate::pad_y input
pin Y [dict get $inv out] $gate::pad_y output

finish $out_dir
