# ------------------------------------------------------------------
# sg13g2_sdfbbp_1.tcl : scan flip-flop with set and clear
# ------------------------------------------------------------------
define sg13g2_sdfbbp_1 {
    ports           {Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS}
    power           VDD
    ground          VSS
    inputs          {CLK D RESET_B SCD SCE SET_B}
    outputs         {Q Q_N}
    clock           CLK
    functions       {Q IQ Q_N IQN}
    # clear_preset_var1 and 2 are the levels that the sequential unit of a
    # session reads with both asserted; the writer takes them from the run
    # and refuses results that differ from these, which the duty walk uses
    sequential      {group ff states {IQ IQN} clocked_on CLK next_state (SCE*SCD)+(!SCE*D)
                     clear !RESET_B preset !SET_B clear_preset_var1 H clear_preset_var2 L}

    # state variables; the scan path is idle by default
    probabilities   {CLK 0.5 D 0.5 RESET_B 1.0 SCD 0.5 SCE 0.0 SET_B 1.0}
    stored          Q

    # arcs: pin, related pin, timing type and sense, the when condition,
    # the data pin that a run moves and the side state held. The data
    # pin and side state of each delay arc are the slowest of its legal
    # side states at one grid point (make side-states, whose report is
    # reports/side_states_typ_1p20V_25C.md). Constraint arcs hold the mux
    # on the pin they constrain; SCE is judged with D and SCD unequal in
    # both orders (sides) and the larger value kept.
    arcs {
        {pin Q       related CLK     type rising_edge     sense non_unate      data D   side {SCE 0 SCD 0}}
        {pin Q       related CLK     type rising_edge     sense non_unate      when SCE sdf_cond {SCE == 1'b1}
         data SCD side {SCE 1 D 1}}
        {pin Q_N     related CLK     type rising_edge     sense non_unate      data D   side {SCE 0 SCD 0}}
        {pin Q_N     related CLK     type rising_edge     sense non_unate      when SCE sdf_cond {SCE == 1'b1}
         data SCD side {SCE 1 D 1}}
        {pin Q       related RESET_B type clear           sense positive_unate data D   side {SCE 0 SCD 0}}
        {pin Q       related SET_B   type preset          sense negative_unate data D   side {SCE 0 SCD 0}}
        {pin Q_N     related RESET_B type preset          sense negative_unate data D   side {SCE 0 SCD 0}}
        {pin Q_N     related SET_B   type clear           sense positive_unate data D   side {SCE 0 SCD 0}}
        {pin D       related CLK     type setup_rising    sense {}             side {SCE 0 SCD 0}}
        {pin D       related CLK     type hold_rising     sense {}             side {SCE 0 SCD 0}}
        {pin SCD     related CLK     type setup_rising    sense {}             side {SCE 1 D 0}}
        {pin SCD     related CLK     type hold_rising     sense {}             side {SCE 1 D 0}}
        {pin SCE     related CLK     type setup_rising    sense {}             sides {{D 0 SCD 1} {D 1 SCD 0}}}
        {pin SCE     related CLK     type hold_rising     sense {}             sides {{D 0 SCD 1} {D 1 SCD 0}}}
        {pin RESET_B related CLK     type recovery_rising sense {}             data D   side {SCE 0 SCD 0}}
        {pin RESET_B related CLK     type removal_rising  sense {}             data D   side {SCE 0 SCD 0}}
        {pin SET_B   related CLK     type recovery_rising sense {}             data D   side {SCE 0 SCD 0}}
        {pin SET_B   related CLK     type removal_rising  sense {}             data D   side {SCE 0 SCD 0}}
        {pin SET_B   related RESET_B type non_seq_setup_rising sense {}        data D   side {SCE 0 SCD 0}}
        {pin SET_B   related RESET_B type non_seq_hold_rising  sense {}        data D   side {SCE 0 SCD 0}}
        {pin CLK     related CLK     type min_pulse_width sense {}             data D   side {SCE 0 SCD 0}}
        {pin RESET_B related RESET_B type min_pulse_width sense {}             data D   side {SCE 0 SCD 0}}
        {pin SET_B   related SET_B   type min_pulse_width sense {}             data D   side {SCE 0 SCD 0}}
    }

    # arcs of the kit's Liberty that are not written, with the reason
    kit_differences {}

    # arcs run in the sessions but left out of the written library, with
    # the worst error of the off-grid check of every cell in each condition
    withheld {
        {CLK CLK min_pulse_width} {rise_constraint 8.75 ps above the direct search against a 5.17 ps bound at 0.0593 ns (fresh, 1 of 14
            cells beyond it); rise_constraint 8.75 ps above the direct search against a 5.35 ps bound at 0.0593
            ns (aged10y, 1 of 14 cells beyond it)}
        {D CLK setup_rising} {fall_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.0593 ns D slew and
            0.703 ns CLK slew (fresh, 1 of 126 cells beyond it); fall_constraint 2.50 ps above the direct search
            against a 2.00 ps bound at 0.0593 ns D slew and 1.574 ns CLK slew (aged10y, 3 of 126 cells beyond
            it)}
        {RESET_B CLK recovery_rising} {rise_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.1 ns RESET_B slew and
            0.703 ns CLK slew (fresh, 1 of 63 cells beyond it); within the bound at every cell (aged10y)}
        {RESET_B CLK removal_rising} {rise_constraint 2.50 ps above the direct search against a 2.00 ps bound at 0.703 ns RESET_B slew and
            1.263 ns CLK slew (fresh, 3 of 63 cells beyond it); rise_constraint 2.50 ps above the direct search
            against a 2.00 ps bound at 0.703 ns RESET_B slew and 2.5074 ns CLK slew (aged10y, 1 of 63 cells
            beyond it)}
        {SCD CLK setup_rising} {within the bound at every cell (fresh); fall_constraint 2.50 ps above the direct search against a
            2.00 ps bound at 0.0186 ns SCD slew and 1.574 ns CLK slew (aged10y, 2 of 126 cells beyond it)}
        {SCE CLK hold_rising} {fall_constraint 16.87 ps above the direct search against a 12.26 ps bound at 1.8852 ns SCE slew and
            0.8897 ns CLK slew (fresh, 3 of 126 cells beyond it); rise_constraint 4.37 ps above the direct
            search against a 3.50 ps bound at 1.8852 ns SCE slew and 2.5074 ns CLK slew (aged10y, 3 of 126 cells
            beyond it)}
        {SCE CLK setup_rising} {rise_constraint 7.50 ps above the direct search against a 2.62 ps bound at 0.0186 ns SCE slew and
            0.703 ns CLK slew (fresh, 1 of 126 cells beyond it); rise_constraint 7.50 ps above the direct search
            against a 4.79 ps bound at 0.1 ns SCE slew and 0.703 ns CLK slew (aged10y, 1 of 126 cells beyond it)}
        {SET_B CLK recovery_rising} {rise_constraint 21.25 ps above the direct search against a 9.46 ps bound at 1.8852 ns SET_B slew and
            2.1962 ns CLK slew (fresh, 6 of 63 cells beyond it); rise_constraint 23.12 ps above the direct
            search against a 11.43 ps bound at 1.8852 ns SET_B slew and 2.1962 ns CLK slew (aged10y, 7 of 63
            cells beyond it)}
        {SET_B CLK removal_rising} {rise_constraint 2.50 ps above the direct search against a 2.00 ps bound at 1.8852 ns SET_B slew and
            0.8897 ns CLK slew (fresh, 3 of 63 cells beyond it); within the bound at every cell (aged10y)}
    }
}
