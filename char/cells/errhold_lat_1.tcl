#------------------------------------------------------------------------------
# errhold_lat_1.tcl   Characterisation of the error hold latch
#------------------------------------------------------------------------------

# The stored level is set through the cross-coupled NAND pair (hold is Q).
dict set ::char::cells errhold_lat_1 {
    footprint errhold_lat
    inputs    {D GATE}
    outputs   {Q}
    clock     GATE
    latch     {data_in D enable GATE}
    function  {Q IQ}
    store     {0 {hold 0 holdb 1} 1 {hold 1 holdb 0}}

    arcs {
        {from D to Q type combinational sense positive_unate
         copies {{pins {D {0 1 0} GATE 1} out {0 1 0}}}}
        {from GATE to Q type rising_edge sense non_unate
         copies {{pins {GATE {0 1 1} D 1} store 0 out {0 1 1}}
                 {pins {GATE {0 1 1} D 0} store 1 out {1 0 0}}}}
    }

    idle {
        D    {pins {D {0 1 0} GATE 0} store 0 outs {Q {0 0 0}}}
        GATE {pins {GATE {0 1 0} D 0} store 0 outs {Q {0 0 0}}}
    }

    leakage {
        {when "D&GATE&Q"    pins {D 1 GATE 1} store 1}
        {when "!D&GATE&!Q"  pins {D 0 GATE 1} store 0}
        {when "D&!GATE&Q"   pins {D 1 GATE 0} store 1}
        {when "D&!GATE&!Q"  pins {D 1 GATE 0} store 0}
        {when "!D&!GATE&Q"  pins {D 0 GATE 0} store 1}
        {when "!D&!GATE&!Q" pins {D 0 GATE 0} store 0}
    }

    constraints {
        {pin D related GATE edge fall out Q}
    }
}
