# ------------------------------------------------------------------
# sg13g2_slgcp_1.tcl : clock gate, latch before an and gate
# ------------------------------------------------------------------
define sg13g2_slgcp_1 {
    ports           {GCLK CLK GATE SCE VDD VSS}
    power           VDD
    ground          VSS
    inputs          {CLK GATE SCE}
    outputs         {GCLK}
    clock           CLK
    functions       {GCLK {CLK * int_GATE}}
    sequential      {group statetable inputs {CLK GATE SCE} internal int_GATE}

    # The enable latch is open while CLK is low and feeds GCLK = CLK and
    # int_GATE, so the walk treats it as a latch on its internal node.
    storage         {group latch enable !CLK data_in GATE+SCE}

    # state variables; scan enable is idle by default
    probabilities   {CLK 0.5 GATE 0.5 SCE 0.0}
    stored          int_GATE

    # pin roles of the clock gate in Liberty's clock_gate attributes
    clock_gate      {clock CLK enable GATE test SCE out GCLK}

    # arcs: pin, related pin, timing type and sense, and the side state.
    # CLK to GCLK holds the gate open through GATE; each enable is judged
    # with the other low, so that it alone decides the pulse.
    arcs {
        {pin GCLK related CLK type combinational   sense positive_unate side {GATE 1 SCE 0}}
        {pin GATE related CLK type setup_rising    sense {}             side {SCE 0}}
        {pin GATE related CLK type hold_rising     sense {}             side {SCE 0}}
        {pin SCE  related CLK type setup_rising    sense {}             side {GATE 0}}
        {pin SCE  related CLK type hold_rising     sense {}             side {GATE 0}}
        {pin CLK  related CLK type min_pulse_width sense {}             side {GATE 1 SCE 0}}
    }

    # arcs of the kit's Liberty that are not written, with the reason
    kit_differences {}

    # arcs run in the sessions but left out of the written library, with
    # the worst error of the off-grid check of every cell in each condition
    withheld {
        {GATE CLK hold_rising} {rise_constraint 3.12 ps below the direct search against a 2.00 ps bound at 0.0593 ns GATE slew and
            1.885 ns CLK slew (fresh, 1 of 126 cells beyond it); within the bound at every cell (aged10y)}
        {GATE CLK setup_rising} {fall_constraint 6.25 ps above the direct search against a 2.57 ps bound at 0.0593 ns GATE slew and
            1.574 ns CLK slew (fresh, 5 of 126 cells beyond it); fall_constraint 7.50 ps above the direct search
            against a 2.00 ps bound at 0.0593 ns GATE slew and 2.1962 ns CLK slew (aged10y, 5 of 126 cells
            beyond it)}
        {SCE CLK setup_rising} {fall_constraint 5.62 ps above the direct search against a 2.10 ps bound at 0.0593 ns SCE slew and
            1.574 ns CLK slew (fresh, 3 of 126 cells beyond it); fall_constraint 6.25 ps above the direct search
            against a 2.00 ps bound at 0.0593 ns SCE slew and 2.1962 ns CLK slew (aged10y, 5 of 126 cells beyond
            it)}
    }
}
