#------------------------------------------------------------------------------
# errcol4_1.tcl   Characterisation of the four-input error collector
#------------------------------------------------------------------------------

dict set ::char::cells errcol4_1 {
    footprint errcol4
    inputs    {A B C D}
    outputs   {X}
    function  {X "(A|B|C|D)"}
}
