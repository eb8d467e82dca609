# ------------------------------------------------------------------
# usage_latch.sdc : latch enable as clock, clear released by a port
# ------------------------------------------------------------------
create_clock -name enable -period 5 [get_ports en_n]
set_input_delay 1.0 -clock enable [get_ports {d rst_n}]
set_output_delay 0.5 -clock enable [get_ports q]
set_input_transition 0.0966 [get_ports {en_n d rst_n}]
set_load 0.0234 [get_ports q]
