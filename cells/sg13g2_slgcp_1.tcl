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

    # arcs come with the cell's characterisation sessions
    arcs            {}
    kit_differences {}
}
