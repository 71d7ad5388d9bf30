#------------------------------------------------------------------------------
# sky130_fd_sc_hd__dfxtp_1.tcl   Kit flip-flop described for the pre bench
#------------------------------------------------------------------------------

# Nets as the kit cell's extraction names them. Stored states are keyed by
# the master and the slave level: the master holds the inverse of D on
# a_466_413 and D on a_634_159, the slave D on a_891_413 and its inverse on
# a_1059_315, which drives Q through the output inverter.
dict set ::char::cells sky130_fd_sc_hd__dfxtp_1 {
    inputs    {CLK D}
    outputs   {Q}
    clock     CLK
    ff        {next_state D clocked_on CLK}
    store {
        {0 0} {a_466_413 1 a_634_159 0 a_891_413 0 a_1059_315 1}
        {0 1} {a_466_413 1 a_634_159 0 a_891_413 1 a_1059_315 0}
        {1 0} {a_466_413 0 a_634_159 1 a_891_413 0 a_1059_315 1}
        {1 1} {a_466_413 0 a_634_159 1 a_891_413 1 a_1059_315 0}
    }
    follow {
        a_27_47 "!CLK" a_193_47 "CLK" a_381_47 "!D"
    }
    constraints {
        {pin D related CLK edge rise out Q}
    }
    prediction {pin D related CLK out Q}
}
