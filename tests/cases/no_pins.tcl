#------------------------------------------------------------------------------
# no_pins.tcl   Cell that labels no signal pin
#------------------------------------------------------------------------------

namespace import cell::*
namespace import gate::*

begin no_pins 3

inverter 0.60

finish $out_dir
