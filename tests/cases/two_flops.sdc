# ------------------------------------------------------------------
# two_flops.sdc : clock and reset of two_flops
# ------------------------------------------------------------------
create_clock -name clk -period 5 [get_ports clk]
set_case_analysis 1 [get_ports rst_n]
