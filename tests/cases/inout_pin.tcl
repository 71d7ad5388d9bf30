#------------------------------------------------------------------------------
# inout_pin.tcl   Signal pin with a direction the template refuses
#------------------------------------------------------------------------------

namespace import cell::*
namespace import gate::*

begin inout_pin 3

set inv [inverter 0.60]
pin A [dict get $inv in] $gate::pad_y inout

finish $out_dir
