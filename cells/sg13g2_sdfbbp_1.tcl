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

    # arcs that the sessions run but the writer leaves out, because their
    # tables miss the bound between grid points (5% or 2 ps), with the
    # error that make library measured (sessions of commit 51c6053)
    withheld {
        {SET_B CLK recovery_rising} {table above the direct search by 16.88 ps against a 3.15 ps bound at
            0.8897 ns on both pins, fresh, and 16.25 ps against 3.64 ps aged10y; also at 1.8852 ns and
            2.1962 ns (16.88 ps against 9.69 ps fresh, 18.13 ps against 11.69 ps aged10y): the recovery
            bends upward with the SET_B slew above 0.5 ns, more than the constrained-pin index follows}
        {CLK CLK min_pulse_width} {rise_constraint above the direct search by 8.75 ps against a 5.17 ps
            bound (fresh) and 5.35 ps (aged10y) at 0.0593 ns: the high pulse width dips between the first
            two index points}
    }
}
