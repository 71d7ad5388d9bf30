#------------------------------------------------------------------------------
# one_point_strap.tcl   li1 wire with a single point
#------------------------------------------------------------------------------

namespace import cell::*

begin one_point_strap 3

li_wire 0.40 0.50
pin A 0.40 1.27 input

finish $out_dir
