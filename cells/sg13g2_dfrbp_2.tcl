# ------------------------------------------------------------------
# sg13g2_dfrbp_2.tcl : D flip-flop with active-low clear, drive 2
# ------------------------------------------------------------------
define sg13g2_dfrbp_2 {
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

    # arcs come with the cell's characterisation sessions
    arcs            {}
    kit_differences {}
}
