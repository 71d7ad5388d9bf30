#------------------------------------------------------------------------------
# unknown_device.tcl   Device kind that the template does not know
#------------------------------------------------------------------------------

namespace import cell::*

begin unknown_device 3

fet pfet_01v8_lvt 0.60 0.42
pin A 0.40 1.27 input

finish $out_dir
