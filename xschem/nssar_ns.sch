v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=top_p}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=top_n}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=g_p}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=g_n}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=s1}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=s2}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=s3}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=s3_b}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=s4}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CB_p model=cap_mim_m3_1 W=3 L=3 MF=12 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CC_p model=cap_mim_m3_1 W=3 L=3 MF=56 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=S1_p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=S2_p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=S3N_p
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=S3P_p
W=8
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=S4_p
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CB_n model=cap_mim_m3_1 W=3 L=3 MF=12 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CC_n model=cap_mim_m3_1 W=3 L=3 MF=56 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=S1_n
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=S2_n
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=S3N_n
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=S3P_n
W=8
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=S4_n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=s3_b}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l19 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 370 0 0 {name=l25 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 0 430 0 0 {name=l26 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 200 370 0 0 {name=l27 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 200 430 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 370 0 0 {name=l29 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 420 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 370 0 0 {name=l33 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 580 400 0 0 {name=l34 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 620 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 370 0 0 {name=l37 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 780 400 0 0 {name=l38 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 820 430 0 0 {name=l39 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 820 400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l41 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 980 400 0 0 {name=l42 sig_type=std_logic lab=s3_b}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l43 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l45 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l47 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l48 sig_type=std_logic lab=vss}
