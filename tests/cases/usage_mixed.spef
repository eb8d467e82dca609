*SPEF "IEEE 1481-1998"
*DESIGN "usage_mixed"
*DATE "none"
*VENDOR "undac tests"
*PROGRAM "undac usage test case"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// Internal nets only, so the latch's GATE_N slew and Q load stay
// the values that usage_mixed.sdc sets on the ports.

*D_NET d 0.003
*CONN
*I mix:X O
*I flop:D I
*CAP
1 mix:X 0.0015
2 flop:D 0.0015
*RES
1 mix:X flop:D 40
*END

*D_NET q1 0.006
*CONN
*I flop:Q O
*I gate:A I
*CAP
1 flop:Q 0.002
2 q1:1 0.002
3 gate:A 0.002
*RES
1 flop:Q q1:1 35
2 q1:1 gate:A 35
*END

*D_NET q1_n 0.004
*CONN
*I flop:Q_N O
*I latch:D I
*CAP
1 flop:Q_N 0.002
2 latch:D 0.002
*RES
1 flop:Q_N latch:D 50
*END
