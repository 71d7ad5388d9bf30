#------------------------------------------------------------------------------
# char_canary.tcl   Characterisation of the test canary flip-flop
#------------------------------------------------------------------------------

dict set ::char::cells char_canary {
    footprint canary
    inputs    {CLK D}
    outputs   {ERR_PRE Q}
    clock     CLK
    ff        {next_state D clocked_on CLK}
    function  {ERR_PRE 0 Q IQ}
    loads     {ERR_PRE 0.005}
    store {
        {0 0} {mn 1 mq 0 hn 0 hq 1 sn 0 sq 1 xn 1}
        {0 1} {mn 1 mq 0 hn 0 hq 1 sn 1 sq 0 xn 1}
        {1 0} {mn 0 mq 1 hn 1 hq 0 sn 0 sq 1 xn 1}
        {1 1} {mn 0 mq 1 hn 1 hq 0 sn 1 sq 0 xn 1}
    }
    follow {
        clkb "!CLK" clkbb "CLK" db "!D" d1 "!D" d2 "D" d3 "!D" dd "D"
    }

    arcs {
        {from CLK to Q type rising_edge sense non_unate
         copies {{pins {CLK {0 1 1} D 1} store {1 0} out {0 1 1}}
                 {pins {CLK {0 1 1} D 0} store {0 1} out {1 0 0}}}}
    }

    idle {
        CLK {pins {CLK {0 1 0} D 0} store {0 0} outs {Q {0 0 0} ERR_PRE {0 0 0}}}
        D   {pins {D {0 1 0} CLK 0} store {0 0} outs {Q {0 0 0} ERR_PRE {0 0 0}}}
    }

    leakage {
        {when "D&CLK&Q"     pins {D 1 CLK 1} store {1 1}}
        {when "!D&!CLK&!Q"  pins {D 0 CLK 0} store {0 0}}
    }

    constraints {
        {pin D related CLK edge rise out Q}
    }

    prediction {pin D related CLK out Q flag ERR_PRE}
    attributes {capture_rise capture_fall t_dly_rise t_dly_fall clk_to_err_pre}
}
