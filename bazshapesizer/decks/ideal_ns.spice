* nssar_ns with ideal switches and capacitors, bC0 and cC0 in units of c0

* Plates A and B float between S1 and S2 opening and S3 and S4 closing, and with no
* capacitance to ground ngspice's timestep collapses when the switches close. cshunt puts
* 1e-20 F on every node, which moves the zero by less than 1e-6.
.option cshunt=1e-20

.subckt nssar_ns top_p top_n g_p g_n s1 s2 s3 s3_b s4 vdd vss
.model ideal sw vt={vdd/2} vh={vdd/20} ron=10 roff=1e15

* p side
cb_p b_p a_p {b*c0}
cc_p g_p vss {c*c0}
s1_p a_p vss s1 vss ideal
s2_p b_p vss s2 vss ideal
s3_p top_p a_p s3 vss ideal
s4_p b_p g_p s4 vss ideal

* n side
cb_n b_n a_n {b*c0}
cc_n g_n vss {c*c0}
s1_n a_n vss s1 vss ideal
s2_n b_n vss s2 vss ideal
s3_n top_n a_n s3 vss ideal
s4_n b_n g_n s4 vss ideal
.ends nssar_ns
