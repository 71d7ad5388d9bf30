#------------------------------------------------------------------------------
# char_inverter.tcl   Characterisation of the test inverter
#------------------------------------------------------------------------------

dict set ::char::cells char_inverter {
    footprint inverter
    inputs    {A}
    outputs   {Y}
    function  {Y "!A"}
}
