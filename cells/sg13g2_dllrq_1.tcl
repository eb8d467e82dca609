# ------------------------------------------------------------------
# sg13g2_dllrq_1.tcl : D latch, transparent while GATE_N is low, clear
# ------------------------------------------------------------------
define sg13g2_dllrq_1 {
    ports           {Q D GATE_N RESET_B VDD VSS}
    power           VDD
    ground          VSS
    inputs          {D GATE_N RESET_B}
    outputs         {Q}
    clock           GATE_N
    functions       {Q IQ}
    sequential      {group latch states {IQ IQN} enable !GATE_N data_in D clear !RESET_B}

    # state variables; the enable is a clock of duty 0.5
    probabilities   {D 0.5 GATE_N 0.5 RESET_B 1.0}
    stored          Q

    # arcs: pin, related pin, timing type and sense. RESET_B gives two
    # arcs on Q: its assertion clears (clear), and its release with the
    # latch open lets the data through (preset, as the kit names it).
    arcs {
        {pin Q       related D       type combinational   sense positive_unate}
        {pin Q       related GATE_N  type falling_edge    sense non_unate}
        {pin Q       related RESET_B type clear           sense positive_unate}
        {pin Q       related RESET_B type preset          sense positive_unate}
        {pin D       related GATE_N  type setup_rising    sense {}}
        {pin D       related GATE_N  type hold_rising     sense {}}
        {pin RESET_B related GATE_N  type recovery_rising sense {}}
        {pin RESET_B related GATE_N  type removal_rising  sense {}}
        {pin GATE_N  related GATE_N  type min_pulse_width sense {}}
        {pin RESET_B related RESET_B type min_pulse_width sense {}}
    }

    # arcs of the kit's Liberty that are not written, with the reason
    kit_differences {}

    # arcs that the sessions run but the writer leaves out, because their
    # tables miss the bound between grid points (5% or 2 ps), with the
    # error that make library measured (sessions of commit ac3a8e6)
    withheld {
        {RESET_B GATE_N recovery_rising} {rise_constraint 3.75 ps (fresh) and 4.38 ps (aged10y) above the direct
            search against a 2.00 ps bound at 0.0593 ns on both pins, and 4.38 ps against 3.48 ps (fresh) and
            3.26 ps (aged10y) at 0.8897 ns: the first interval and the one above 0.5 ns}
        {GATE_N GATE_N min_pulse_width} {fall_constraint 8.12 ps (fresh) and 9.37 ps (aged10y) above the direct
            search against 5.27 ps and 5.57 ps at 0.0593 ns: the open pulse width dips between the first two
            index points}
        {RESET_B GATE_N removal_rising} {sign-off's arcs check failed the aged10y table at 18.6 ps GATE_N slew
            and 1263 ps RESET_B slew: the table gives -82.39 ps, and in sign-off's run Q still moved by its full
            swing at -76.25 ps; the fresh table passed there. The release of a slow clear ramp is judged
            differently by the session's run and by sign-off's, which this cell's runs do not yet explain}
    }
}
