#------------------------------------------------------------------------------
# half_site.tcl   Width that is not a whole number of sites
#------------------------------------------------------------------------------

namespace import cell::*
namespace import gate::*

begin half_site 2.5

set inv [inverter 0.60]
pin A [dict get $inv in]  $gate::pad_y input
pin Y [dict get $inv out] $gate::pad_y output

finish $out_dir
