v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=top_p}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=top_n}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=bit5_p}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=bit4_p}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=bit3_p}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=bit2_p}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=bit1_p}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=bit0_p}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=bit5_n}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=bit4_n}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=bit3_n}
C {devices/iopin.sym} -300 440 0 0 {name=p12 lab=bit2_n}
C {devices/iopin.sym} -300 480 0 0 {name=p13 lab=bit1_n}
C {devices/iopin.sym} -300 520 0 0 {name=p14 lab=bit0_n}
C {devices/iopin.sym} -300 560 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -300 600 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C5_p model=cap_mim_m3_1 W=3 L=3 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bit5_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C4_p model=cap_mim_m3_1 W=3 L=3 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=bit4_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C3_p model=cap_mim_m3_1 W=3 L=3 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=bit3_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2_p model=cap_mim_m3_1 W=3 L=3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=bit2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1_p model=cap_mim_m3_1 W=3 L=3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=bit1_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C0_p model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l11 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l12 sig_type=std_logic lab=bit0_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CS_p model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C5_n model=cap_mim_m3_1 W=3 L=3 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l15 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 0 430 0 0 {name=l16 sig_type=std_logic lab=bit5_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C4_n model=cap_mim_m3_1 W=3 L=3 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l17 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 200 430 0 0 {name=l18 sig_type=std_logic lab=bit4_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C3_n model=cap_mim_m3_1 W=3 L=3 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l19 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 400 430 0 0 {name=l20 sig_type=std_logic lab=bit3_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C2_n model=cap_mim_m3_1 W=3 L=3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l21 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 600 430 0 0 {name=l22 sig_type=std_logic lab=bit2_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C1_n model=cap_mim_m3_1 W=3 L=3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l23 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 800 430 0 0 {name=l24 sig_type=std_logic lab=bit1_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C0_n model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l25 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l26 sig_type=std_logic lab=bit0_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CS_n model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l27 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CD model=cap_mim_m3_1 W=3 L=3 MF=52 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 830 0 0 {name=l30 sig_type=std_logic lab=vss}
