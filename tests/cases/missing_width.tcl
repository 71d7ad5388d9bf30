#------------------------------------------------------------------------------
# missing_width.tcl   Device placed without its width
#------------------------------------------------------------------------------

namespace import cell::*

begin missing_width 3

fet nfet 0.60
pin A 0.40 1.27 input

finish $out_dir
