v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=top_p}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=top_n}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=bit5_p}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=bit4_p}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=bit3_p}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=bit2_p}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=bit1_p}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=bit0_p}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=bit5_n}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=bit4_n}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=bit3_n}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=bit2_n}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=bit1_n}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=bit0_n}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=g_p}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=g_n}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=s1}
C {devices/ipin.sym} -400 680 0 0 {name=p18 lab=s2}
C {devices/ipin.sym} -400 720 0 0 {name=p19 lab=s3}
C {devices/ipin.sym} -400 760 0 0 {name=p20 lab=s3_b}
C {devices/ipin.sym} -400 800 0 0 {name=p21 lab=s4}
C {devices/iopin.sym} -400 840 0 0 {name=p22 lab=vdd}
C {devices/iopin.sym} -400 880 0 0 {name=p23 lab=vss}
C {nssar_dac.sym} 0 0 0 0 {name=xdac}
C {devices/lab_pin.sym} -80 10 0 0 {name=l1 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} -80 30 0 0 {name=l2 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} -80 50 0 0 {name=l3 sig_type=std_logic lab=bit5_p}
C {devices/lab_pin.sym} -80 70 0 0 {name=l4 sig_type=std_logic lab=bit4_p}
C {devices/lab_pin.sym} -80 90 0 0 {name=l5 sig_type=std_logic lab=bit3_p}
C {devices/lab_pin.sym} -80 110 0 0 {name=l6 sig_type=std_logic lab=bit2_p}
C {devices/lab_pin.sym} -80 130 0 0 {name=l7 sig_type=std_logic lab=bit1_p}
C {devices/lab_pin.sym} -80 150 0 0 {name=l8 sig_type=std_logic lab=bit0_p}
C {devices/lab_pin.sym} -80 170 0 0 {name=l9 sig_type=std_logic lab=bit5_n}
C {devices/lab_pin.sym} -80 190 0 0 {name=l10 sig_type=std_logic lab=bit4_n}
C {devices/lab_pin.sym} -80 210 0 0 {name=l11 sig_type=std_logic lab=bit3_n}
C {devices/lab_pin.sym} -80 230 0 0 {name=l12 sig_type=std_logic lab=bit2_n}
C {devices/lab_pin.sym} -80 250 0 0 {name=l13 sig_type=std_logic lab=bit1_n}
C {devices/lab_pin.sym} -80 270 0 0 {name=l14 sig_type=std_logic lab=bit0_n}
C {devices/lab_pin.sym} -80 290 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 310 0 0 {name=l16 sig_type=std_logic lab=vss}
C {nssar_ns.sym} 300 0 0 0 {name=xns}
C {devices/lab_pin.sym} 220 10 0 0 {name=l17 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 220 30 0 0 {name=l18 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 220 50 0 0 {name=l19 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 220 70 0 0 {name=l20 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 220 90 0 0 {name=l21 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 220 110 0 0 {name=l22 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 220 130 0 0 {name=l23 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 220 150 0 0 {name=l24 sig_type=std_logic lab=s3_b}
C {devices/lab_pin.sym} 220 170 0 0 {name=l25 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 220 190 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 210 0 0 {name=l27 sig_type=std_logic lab=vss}
