* ideal network with known capacitors, for the exact case of the network bench

* ngspice's timestep collapses on some input steps of the mid-supply case with ideal
* switches. cshunt puts 1e-20 F on every node, which moves the zero by less than 1e-6.
.option cshunt=1e-20
.subckt nssar_ns top_p top_n g_p g_n s1 s2 s3 s3_b s4 vdd vss
.model ideal sw vt=0.9 vh=0.1 ron=10 roff=1e15
cb_p b_p a_p 550.4f
cc_p g_p vss 3302.4f
ct_p top_p vss 5f
ca_p a_p vss 30f
cbb_p b_p vss 8f
cg_p g_p vss 25f
s1_p a_p vss s1 vss ideal
s2_p b_p vss s2 vss ideal
s3_p top_p a_p s3 vss ideal
s4_p b_p g_p s4 vss ideal
cb_n b_n a_n 550.4f
cc_n g_n vss 3302.4f
ct_n top_n vss 5f
ca_n a_n vss 30f
cbb_n b_n vss 8f
cg_n g_n vss 25f
s1_n a_n vss s1 vss ideal
s2_n b_n vss s2 vss ideal
s3_n top_n a_n s3 vss ideal
s4_n b_n g_n s4 vss ideal
.ends nssar_ns
