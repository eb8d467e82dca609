# ------------------------------------------------------------------
# sg13g2_dlhq_1.tcl : D latch, transparent while GATE is high
# ------------------------------------------------------------------
define sg13g2_dlhq_1 {
    ports           {Q D GATE VDD VSS}
    power           VDD
    ground          VSS
    inputs          {D GATE}
    outputs         {Q}
    clock           GATE
    functions       {Q IQ}
    sequential      {group latch states {IQ IQN} enable GATE data_in D}

    # state variables; the enable is a clock of duty 0.5
    probabilities   {D 0.5 GATE 0.5}
    stored          Q

    # arcs: pin, related pin, timing type and sense. The latch has no
    # other input to hold, and no clear: a run stores its first state by
    # opening the latch on data 0 at the start.
    arcs {
        {pin Q    related D    type combinational   sense positive_unate}
        {pin Q    related GATE type rising_edge     sense non_unate}
        {pin D    related GATE type setup_falling   sense {}}
        {pin D    related GATE type hold_falling    sense {}}
        {pin GATE related GATE type min_pulse_width sense {}}
    }

    # arcs of the kit's Liberty that are not written, with the reason
    kit_differences {}

    # arcs run in the sessions but left out of the written library, with
    # the worst error of the off-grid check of every cell in each condition
    withheld {
        {D GATE hold_falling} {fall_constraint 3.75 ps above the direct search against a 2.00 ps bound at 1.8852 ns D slew and
            1.263 ns GATE slew (fresh, 3 of 126 cells beyond it); fall_constraint 3.75 ps above the direct
            search against a 2.00 ps bound at 1.8852 ns D slew and 1.885 ns GATE slew (aged10y, 3 of 126 cells
            beyond it)}
        {D GATE setup_falling} {fall_constraint 3.12 ps below the direct search against a 2.00 ps bound at 1.8852 ns D slew and
            1.885 ns GATE slew (fresh, 2 of 126 cells beyond it); fall_constraint 3.12 ps below the direct
            search against a 2.68 ps bound at 1.8852 ns D slew and 2.5074 ns GATE slew (aged10y, 5 of 126 cells
            beyond it)}
    }
}
