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

    # arcs that the sessions run but the writer leaves out, because their
    # tables miss the bound between grid points (5% or 2 ps), with the
    # error that make library measured (sessions of commit ac3a8e6). Each
    # misses at the same point: 0.0593 ns on the enable and 2.1962 ns on
    # CLK, the first interval of the one index and the last of the other.
    withheld {
        {GATE CLK setup_rising} {fall_constraint 5.63 ps (fresh) and 6.87 ps (aged10y) above the direct search
            against 3.96 ps and 2.00 ps at 0.0593 ns GATE slew and 2.1962 ns CLK slew}
        {GATE CLK hold_rising} {rise_constraint 3.75 ps (fresh) and 3.13 ps (aged10y) below the direct search
            against 2.00 ps and 2.77 ps at 0.0593 ns GATE slew and 2.1962 ns CLK slew}
        {SCE CLK setup_rising} {fall_constraint 6.25 ps (fresh) and 5.63 ps (aged10y) above the direct search
            against 3.55 ps and 2.00 ps at 0.0593 ns SCE slew and 2.1962 ns CLK slew}
        {SCE CLK hold_rising} {rise_constraint 3.75 ps (fresh) and 3.12 ps (aged10y) below the direct search
            against 2.00 ps and 3.03 ps at 0.0593 ns SCE slew and 2.1962 ns CLK slew}
    }
}
