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

    # arcs run in the sessions but left out of the written library, with
    # the worst error of the off-grid check of every cell in each condition
    withheld {
        {D GATE_N setup_rising} {rise_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.1 ns D slew and 0.703
            ns GATE_N slew (fresh, 1 of 126 cells beyond it); rise_constraint 2.50 ps above the direct search
            against a 2.00 ps bound at 0.1 ns D slew and 0.703 ns GATE_N slew (aged10y, 3 of 126 cells beyond
            it)}
        {GATE_N GATE_N min_pulse_width} {fall_constraint 8.12 ps above the direct search against a 5.27 ps bound at 0.0593 ns (fresh, 1 of 7
            cells beyond it); fall_constraint 9.37 ps above the direct search against a 5.57 ps bound at 0.0593
            ns (aged10y, 1 of 7 cells beyond it)}
        {RESET_B GATE_N recovery_rising} {rise_constraint 3.13 ps above the direct search against a 2.00 ps bound at 0.0593 ns RESET_B slew
            and 0.0389 ns GATE_N slew (fresh, 2 of 63 cells beyond it); rise_constraint 3.75 ps above the direct
            search against a 2.00 ps bound at 0.0593 ns RESET_B slew and 0.0389 ns GATE_N slew (aged10y, 1 of 63
            cells beyond it)}
        {RESET_B GATE_N removal_rising} {rise_constraint 3.13 ps above the direct search against a 2.00 ps bound at 1.8852 ns RESET_B slew
            and 0.5164 ns GATE_N slew (fresh, 4 of 63 cells beyond it); rise_constraint 2.50 ps above the direct
            search against a 2.00 ps bound at 0.0593 ns RESET_B slew and 0.0186 ns GATE_N slew (aged10y, 1 of 63
            cells beyond it) Sign-off's arcs check also failed this arc's aged10y table on the index before this
            one, with Q still moving its full swing in sign-off's run at 18.6 ps GATE_N and 1263 ps RESET_B
            slew, which was not run again on this index}
    }
}
