* extracted-style netlist with known wiring capacitance on the p side
.subckt nssar_ns top_p top_n g_p g_n s1 s2 s3 s3_b s4 vdd vss
XCC_p0 g_p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
C0 g_p vss 10f
C1 vss g_p 2.5f
C2 g_p s4 1.5fF
C3 a_p vss 12.0f
C4 a_p b_p 0.8f
C5 top_p a_p 3f
C6 b_p g_p 4f
C7 top_p vss
+ 2f
C8 b_p s2 1e-15
C9 g_p a_p 0.5f
C10 g_n vss 7f
.ends
