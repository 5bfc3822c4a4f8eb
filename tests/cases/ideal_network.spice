* ideal nssar_core with known capacitors, for the exact case of the network bench

* ngspice's timestep collapses on some input steps of the mid-supply case with ideal
* switches. cshunt puts 1e-20 F on every node, which moves the zero by less than 1e-6.
.option cshunt=1e-20

.subckt nssar_core top_p top_n bit5_p bit4_p bit3_p bit2_p bit1_p bit0_p bit5_n bit4_n bit3_n bit2_n bit1_n
+ bit0_n g_p g_n s1 s2 s3 s3_b s4 vdd vss
.model ideal sw vt=0.9 vh=0.1 ron=10 roff=1e15

* Write the DAC unit by unit. With one capacitor a group, ngspice takes about fifty times as
* many steps in the mid-supply case.

* p side
cu1_p top_p bit5_p 34.4f
cu2_p top_p bit5_p 34.4f
cu3_p top_p bit5_p 34.4f
cu4_p top_p bit5_p 34.4f
cu5_p top_p bit5_p 34.4f
cu6_p top_p bit5_p 34.4f
cu7_p top_p bit5_p 34.4f
cu8_p top_p bit5_p 34.4f
cu9_p top_p bit5_p 34.4f
cu10_p top_p bit5_p 34.4f
cu11_p top_p bit5_p 34.4f
cu12_p top_p bit5_p 34.4f
cu13_p top_p bit5_p 34.4f
cu14_p top_p bit5_p 34.4f
cu15_p top_p bit5_p 34.4f
cu16_p top_p bit5_p 34.4f
cu17_p top_p bit5_p 34.4f
cu18_p top_p bit5_p 34.4f
cu19_p top_p bit5_p 34.4f
cu20_p top_p bit5_p 34.4f
cu21_p top_p bit5_p 34.4f
cu22_p top_p bit5_p 34.4f
cu23_p top_p bit5_p 34.4f
cu24_p top_p bit5_p 34.4f
cu25_p top_p bit5_p 34.4f
cu26_p top_p bit5_p 34.4f
cu27_p top_p bit5_p 34.4f
cu28_p top_p bit5_p 34.4f
cu29_p top_p bit5_p 34.4f
cu30_p top_p bit5_p 34.4f
cu31_p top_p bit5_p 34.4f
cu32_p top_p bit5_p 34.4f
cu33_p top_p bit4_p 34.4f
cu34_p top_p bit4_p 34.4f
cu35_p top_p bit4_p 34.4f
cu36_p top_p bit4_p 34.4f
cu37_p top_p bit4_p 34.4f
cu38_p top_p bit4_p 34.4f
cu39_p top_p bit4_p 34.4f
cu40_p top_p bit4_p 34.4f
cu41_p top_p bit4_p 34.4f
cu42_p top_p bit4_p 34.4f
cu43_p top_p bit4_p 34.4f
cu44_p top_p bit4_p 34.4f
cu45_p top_p bit4_p 34.4f
cu46_p top_p bit4_p 34.4f
cu47_p top_p bit4_p 34.4f
cu48_p top_p bit4_p 34.4f
cu49_p top_p bit3_p 34.4f
cu50_p top_p bit3_p 34.4f
cu51_p top_p bit3_p 34.4f
cu52_p top_p bit3_p 34.4f
cu53_p top_p bit3_p 34.4f
cu54_p top_p bit3_p 34.4f
cu55_p top_p bit3_p 34.4f
cu56_p top_p bit3_p 34.4f
cu57_p top_p bit2_p 34.4f
cu58_p top_p bit2_p 34.4f
cu59_p top_p bit2_p 34.4f
cu60_p top_p bit2_p 34.4f
cu61_p top_p bit1_p 34.4f
cu62_p top_p bit1_p 34.4f
cu63_p top_p bit0_p 34.4f
cu64_p top_p vdd 34.4f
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

* n side
cu1_n top_n bit5_n 34.4f
cu2_n top_n bit5_n 34.4f
cu3_n top_n bit5_n 34.4f
cu4_n top_n bit5_n 34.4f
cu5_n top_n bit5_n 34.4f
cu6_n top_n bit5_n 34.4f
cu7_n top_n bit5_n 34.4f
cu8_n top_n bit5_n 34.4f
cu9_n top_n bit5_n 34.4f
cu10_n top_n bit5_n 34.4f
cu11_n top_n bit5_n 34.4f
cu12_n top_n bit5_n 34.4f
cu13_n top_n bit5_n 34.4f
cu14_n top_n bit5_n 34.4f
cu15_n top_n bit5_n 34.4f
cu16_n top_n bit5_n 34.4f
cu17_n top_n bit5_n 34.4f
cu18_n top_n bit5_n 34.4f
cu19_n top_n bit5_n 34.4f
cu20_n top_n bit5_n 34.4f
cu21_n top_n bit5_n 34.4f
cu22_n top_n bit5_n 34.4f
cu23_n top_n bit5_n 34.4f
cu24_n top_n bit5_n 34.4f
cu25_n top_n bit5_n 34.4f
cu26_n top_n bit5_n 34.4f
cu27_n top_n bit5_n 34.4f
cu28_n top_n bit5_n 34.4f
cu29_n top_n bit5_n 34.4f
cu30_n top_n bit5_n 34.4f
cu31_n top_n bit5_n 34.4f
cu32_n top_n bit5_n 34.4f
cu33_n top_n bit4_n 34.4f
cu34_n top_n bit4_n 34.4f
cu35_n top_n bit4_n 34.4f
cu36_n top_n bit4_n 34.4f
cu37_n top_n bit4_n 34.4f
cu38_n top_n bit4_n 34.4f
cu39_n top_n bit4_n 34.4f
cu40_n top_n bit4_n 34.4f
cu41_n top_n bit4_n 34.4f
cu42_n top_n bit4_n 34.4f
cu43_n top_n bit4_n 34.4f
cu44_n top_n bit4_n 34.4f
cu45_n top_n bit4_n 34.4f
cu46_n top_n bit4_n 34.4f
cu47_n top_n bit4_n 34.4f
cu48_n top_n bit4_n 34.4f
cu49_n top_n bit3_n 34.4f
cu50_n top_n bit3_n 34.4f
cu51_n top_n bit3_n 34.4f
cu52_n top_n bit3_n 34.4f
cu53_n top_n bit3_n 34.4f
cu54_n top_n bit3_n 34.4f
cu55_n top_n bit3_n 34.4f
cu56_n top_n bit3_n 34.4f
cu57_n top_n bit2_n 34.4f
cu58_n top_n bit2_n 34.4f
cu59_n top_n bit2_n 34.4f
cu60_n top_n bit2_n 34.4f
cu61_n top_n bit1_n 34.4f
cu62_n top_n bit1_n 34.4f
cu63_n top_n bit0_n 34.4f
cu64_n top_n vdd 34.4f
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
.ends nssar_core
