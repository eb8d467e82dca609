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

    # arcs come with the cell's characterisation sessions
    arcs            {}
    kit_differences {}
}
