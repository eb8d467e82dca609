# ------------------------------------------------------------------
# clock_gate.sdc : clock, reset and scan enable of clock_gate
# ------------------------------------------------------------------
create_clock -name clk -period 5 [get_ports clk]
set_case_analysis 1 [get_ports rst_n]
set_case_analysis 0 [get_ports scan_en]
