* ideal nssar_core with known capacitors, for the exact case of the weights bench

* Integrate with Gear's method. With the trapezoidal rule, ngspice crawls through the sampling
* edge after the first cycle for about one stimulus in four, at ron of 10 or 100 ohm and with
* cshunt alike. With Gear's method none did in 48 runs.
.option method=gear

.subckt nssar_core top_p top_n bit5_p bit4_p bit3_p bit2_p bit1_p bit0_p bit5_n bit4_n bit3_n bit2_n bit1_n
+ bit0_n g_p g_n s1 s2 s3 s3_b s4 vdd vss
.model ideal sw vt=0.9 vh=0.1 ron=10 roff=1e15

* DAC of 20 fF units

* p side DAC
cu5_0_p top_p bit5_p 20f
cu5_1_p top_p bit5_p 20f
cu5_2_p top_p bit5_p 20f
cu5_3_p top_p bit5_p 20f
cu5_4_p top_p bit5_p 20f
cu5_5_p top_p bit5_p 20f
cu5_6_p top_p bit5_p 20f
cu5_7_p top_p bit5_p 20f
cu5_8_p top_p bit5_p 20f
cu5_9_p top_p bit5_p 20f
cu5_10_p top_p bit5_p 20f
cu5_11_p top_p bit5_p 20f
cu5_12_p top_p bit5_p 20f
cu5_13_p top_p bit5_p 20f
cu5_14_p top_p bit5_p 20f
cu5_15_p top_p bit5_p 20f
cu5_16_p top_p bit5_p 20f
cu5_17_p top_p bit5_p 20f
cu5_18_p top_p bit5_p 20f
cu5_19_p top_p bit5_p 20f
cu5_20_p top_p bit5_p 20f
cu5_21_p top_p bit5_p 20f
cu5_22_p top_p bit5_p 20f
cu5_23_p top_p bit5_p 20f
cu5_24_p top_p bit5_p 20f
cu5_25_p top_p bit5_p 20f
cu5_26_p top_p bit5_p 20f
cu5_27_p top_p bit5_p 20f
cu5_28_p top_p bit5_p 20f
cu5_29_p top_p bit5_p 20f
cu5_30_p top_p bit5_p 20f
cu5_31_p top_p bit5_p 20f
cu4_0_p top_p bit4_p 20f
cu4_1_p top_p bit4_p 20f
cu4_2_p top_p bit4_p 20f
cu4_3_p top_p bit4_p 20f
cu4_4_p top_p bit4_p 20f
cu4_5_p top_p bit4_p 20f
cu4_6_p top_p bit4_p 20f
cu4_7_p top_p bit4_p 20f
cu4_8_p top_p bit4_p 20f
cu4_9_p top_p bit4_p 20f
cu4_10_p top_p bit4_p 20f
cu4_11_p top_p bit4_p 20f
cu4_12_p top_p bit4_p 20f
cu4_13_p top_p bit4_p 20f
cu4_14_p top_p bit4_p 20f
cu4_15_p top_p bit4_p 20f
cu3_0_p top_p bit3_p 20f
cu3_1_p top_p bit3_p 20f
cu3_2_p top_p bit3_p 20f
cu3_3_p top_p bit3_p 20f
cu3_4_p top_p bit3_p 20f
cu3_5_p top_p bit3_p 20f
cu3_6_p top_p bit3_p 20f
cu3_7_p top_p bit3_p 20f
cu2_0_p top_p bit2_p 20f
cu2_1_p top_p bit2_p 20f
cu2_2_p top_p bit2_p 20f
cu2_3_p top_p bit2_p 20f
cu1_0_p top_p bit1_p 20f
cu1_1_p top_p bit1_p 20f
cu0_0_p top_p bit0_p 20f
cspare_p top_p vdd 20f

* n side DAC
cu5_0_n top_n bit5_n 20f
cu5_1_n top_n bit5_n 20f
cu5_2_n top_n bit5_n 20f
cu5_3_n top_n bit5_n 20f
cu5_4_n top_n bit5_n 20f
cu5_5_n top_n bit5_n 20f
cu5_6_n top_n bit5_n 20f
cu5_7_n top_n bit5_n 20f
cu5_8_n top_n bit5_n 20f
cu5_9_n top_n bit5_n 20f
cu5_10_n top_n bit5_n 20f
cu5_11_n top_n bit5_n 20f
cu5_12_n top_n bit5_n 20f
cu5_13_n top_n bit5_n 20f
cu5_14_n top_n bit5_n 20f
cu5_15_n top_n bit5_n 20f
cu5_16_n top_n bit5_n 20f
cu5_17_n top_n bit5_n 20f
cu5_18_n top_n bit5_n 20f
cu5_19_n top_n bit5_n 20f
cu5_20_n top_n bit5_n 20f
cu5_21_n top_n bit5_n 20f
cu5_22_n top_n bit5_n 20f
cu5_23_n top_n bit5_n 20f
cu5_24_n top_n bit5_n 20f
cu5_25_n top_n bit5_n 20f
cu5_26_n top_n bit5_n 20f
cu5_27_n top_n bit5_n 20f
cu5_28_n top_n bit5_n 20f
cu5_29_n top_n bit5_n 20f
cu5_30_n top_n bit5_n 20f
cu5_31_n top_n bit5_n 20f
cu4_0_n top_n bit4_n 20f
cu4_1_n top_n bit4_n 20f
cu4_2_n top_n bit4_n 20f
cu4_3_n top_n bit4_n 20f
cu4_4_n top_n bit4_n 20f
cu4_5_n top_n bit4_n 20f
cu4_6_n top_n bit4_n 20f
cu4_7_n top_n bit4_n 20f
cu4_8_n top_n bit4_n 20f
cu4_9_n top_n bit4_n 20f
cu4_10_n top_n bit4_n 20f
cu4_11_n top_n bit4_n 20f
cu4_12_n top_n bit4_n 20f
cu4_13_n top_n bit4_n 20f
cu4_14_n top_n bit4_n 20f
cu4_15_n top_n bit4_n 20f
cu3_0_n top_n bit3_n 20f
cu3_1_n top_n bit3_n 20f
cu3_2_n top_n bit3_n 20f
cu3_3_n top_n bit3_n 20f
cu3_4_n top_n bit3_n 20f
cu3_5_n top_n bit3_n 20f
cu3_6_n top_n bit3_n 20f
cu3_7_n top_n bit3_n 20f
cu2_0_n top_n bit2_n 20f
cu2_1_n top_n bit2_n 20f
cu2_2_n top_n bit2_n 20f
cu2_3_n top_n bit2_n 20f
cu1_0_n top_n bit1_n 20f
cu1_1_n top_n bit1_n 20f
cu0_0_n top_n bit0_n 20f
cspare_n top_n vdd 20f

* network, b = 8 and c = 48 units
cb_p b_p a_p 160f
cc_p g_p vss 960f
cb_n b_n a_n 160f
cc_n g_n vss 960f

* parasitics on the top plate, plate A, plate B and g
ct_p top_p vss 5f
ca_p a_p vss 30f
cbb_p b_p vss 8f
cg_p g_p vss 25f
ct_n top_n vss 5f
ca_n a_n vss 30f
cbb_n b_n vss 8f
cg_n g_n vss 25f

s1_p a_p vss s1 vss ideal
s2_p b_p vss s2 vss ideal
s3_p top_p a_p s3 vss ideal
s4_p b_p g_p s4 vss ideal
s1_n a_n vss s1 vss ideal
s2_n b_n vss s2 vss ideal
s3_n top_n a_n s3 vss ideal
s4_n b_n g_n s4 vss ideal
.ends nssar_core
