# ------------------------------------------------------------------
# usage_mixed.sdc : clock, latch enable slew and output load
# ------------------------------------------------------------------
# The slew of en_n and the load of q are grid points of both the kit's
# and the Undac delay tables (0.0966 ns, 0.0234 pF).
create_clock -name clk -period 5 [get_ports clk]
set_input_delay  0.5 -clock clk [get_ports {a b rst_n en_n}]
set_output_delay 0.5 -clock clk [get_ports {q y}]
set_input_transition 0.0966 [get_ports {a b rst_n en_n}]
set_load 0.0234 [get_ports {q y}]
