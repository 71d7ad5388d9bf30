#------------------------------------------------------------------------------
# narrow_device.tcl   Device just under the minimum width
#------------------------------------------------------------------------------

namespace import cell::*

begin narrow_device 3

fet nfet 0.60 0.415
pin A 0.40 1.27 input

finish $out_dir
