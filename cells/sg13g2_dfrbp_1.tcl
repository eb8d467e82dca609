# ------------------------------------------------------------------
# sg13g2_dfrbp_1.tcl : D flip-flop with active-low clear
# ------------------------------------------------------------------
define sg13g2_dfrbp_1 {
    ports           {Q Q_N CLK D RESET_B VDD VSS}
    power           VDD
    ground          VSS
    inputs          {CLK D RESET_B}
    outputs         {Q Q_N}
    clock           CLK
    functions       {Q IQ Q_N IQN}
    sequential      {group ff states {IQ IQN} clocked_on CLK next_state D clear !RESET_B}

    # state variables
    probabilities   {CLK 0.5 D 0.5 RESET_B 1.0}
    stored          Q

    # arcs: pin, related pin, timing type and sense, and the side state held
    # while the arc is measured
    arcs {
        {pin Q       related CLK     type rising_edge     sense non_unate      side {RESET_B 1}}
        {pin Q_N     related CLK     type rising_edge     sense non_unate      side {RESET_B 1}}
        {pin Q       related RESET_B type clear           sense positive_unate side {CLK 0}}
        {pin Q_N     related RESET_B type preset          sense negative_unate side {CLK 0}}
        {pin D       related CLK     type setup_rising    sense {}             side {RESET_B 1}}
        {pin D       related CLK     type hold_rising     sense {}             side {RESET_B 1}}
        {pin RESET_B related CLK     type recovery_rising sense {}             side {D 1}}
        {pin RESET_B related CLK     type removal_rising  sense {}             side {D 1}}
        {pin CLK     related CLK     type min_pulse_width sense {}             side {RESET_B 1}}
        {pin RESET_B related RESET_B type min_pulse_width sense {}             side {CLK 0}}
    }

    # arcs of the kit's Liberty that are not written, with the reason
    kit_differences {}

    # arcs run in the sessions but left out of the written library, with
    # the worst error of the off-grid check of every cell in each condition
    withheld {
        {D CLK hold_rising} {fall_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.703 ns D slew and 1.885
            ns CLK slew (fresh, 2 of 126 cells beyond it); fall_constraint 2.50 ps above the direct search
            against a 2.00 ps bound at 0.4082 ns D slew and 1.885 ns CLK slew (aged10y, 2 of 126 cells beyond
            it)}
        {D CLK setup_rising} {fall_constraint 2.50 ps above the direct search against a 2.17 ps bound at 0.2 ns D slew and 0.703
            ns CLK slew (fresh, 1 of 126 cells beyond it); within the bound at every cell (aged10y)}
    }
}
