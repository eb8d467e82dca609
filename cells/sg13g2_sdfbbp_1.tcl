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
    sequential      {group ff states {IQ IQN} clocked_on CLK next_state (SCE*SCD)+(!SCE*D)
                     clear !RESET_B preset !SET_B clear_preset_var1 H clear_preset_var2 L}

    # state variables; the scan path is idle by default
    probabilities   {CLK 0.5 D 0.5 RESET_B 1.0 SCD 0.5 SCE 0.0 SET_B 1.0}
    stored          Q

    # arcs come with the cell's characterisation sessions
    arcs            {}
    kit_differences {}
}
