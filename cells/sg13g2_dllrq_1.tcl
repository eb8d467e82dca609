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

    # arcs come with the cell's characterisation sessions
    arcs            {}
    kit_differences {}
}
