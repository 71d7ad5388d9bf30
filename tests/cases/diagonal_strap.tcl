#------------------------------------------------------------------------------
# diagonal_strap.tcl   li1 wire that is not Manhattan
#------------------------------------------------------------------------------

namespace import cell::*

begin diagonal_strap 3

li_wire 0.40 0.50 0.80 0.90
pin A 0.40 1.27 input

finish $out_dir
