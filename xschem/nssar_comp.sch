v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=g_p}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=g_n}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=out_p}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=out_n}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=ready}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=CKP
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=CKN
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
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=TAIL
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=IN_P1
W=16
L=0.3
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=IN_P2
W=16
L=0.3
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=IN_N1
W=16
L=0.3
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=IN_N2
W=16
L=0.3
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=CX_P
W=5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=CX_N
W=5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=LP_P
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=LP_N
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=LN_P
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
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=LN_N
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
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=RX_P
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
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=RX_N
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
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=RO_P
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
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=RO_N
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=BA_P
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=BA_N
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=BB_P
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=BB_N
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=OA_P
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=OA_N
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=OB_P
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=OB_N
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=RDA_P
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=RDB_P
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=RDA_N
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=RDB_N
W=0.84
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l30 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 220 230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 170 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 420 230 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 170 0 0 {name=l37 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 sig_type=std_logic lab=o_n}
C {devices/lab_pin.sym} 620 230 0 0 {name=l39 sig_type=std_logic lab=o_p}
C {devices/lab_pin.sym} 620 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 170 0 0 {name=l41 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 780 200 0 0 {name=l42 sig_type=std_logic lab=o_p}
C {devices/lab_pin.sym} 820 230 0 0 {name=l43 sig_type=std_logic lab=o_n}
C {devices/lab_pin.sym} 820 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l45 sig_type=std_logic lab=o_p}
C {devices/lab_pin.sym} 980 200 0 0 {name=l46 sig_type=std_logic lab=o_n}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=o_n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=o_p}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 370 0 0 {name=l53 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 180 400 0 0 {name=l54 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 220 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 370 0 0 {name=l57 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 380 400 0 0 {name=l58 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 420 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 370 0 0 {name=l61 sig_type=std_logic lab=o_p}
C {devices/lab_pin.sym} 580 400 0 0 {name=l62 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 620 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 370 0 0 {name=l65 sig_type=std_logic lab=o_n}
C {devices/lab_pin.sym} 780 400 0 0 {name=l66 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 820 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l70 sig_type=std_logic lab=o_p}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l71 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=o_p}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 570 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l78 sig_type=std_logic lab=o_n}
C {devices/lab_pin.sym} 220 630 0 0 {name=l79 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 220 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 570 0 0 {name=l81 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 380 600 0 0 {name=l82 sig_type=std_logic lab=o_n}
C {devices/lab_pin.sym} 420 630 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 570 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l86 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 620 630 0 0 {name=l87 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 620 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 570 0 0 {name=l89 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 780 600 0 0 {name=l90 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 820 630 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l94 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l95 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 20 830 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 770 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l102 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 220 830 0 0 {name=l103 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 220 800 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 770 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l106 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 420 830 0 0 {name=l107 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 420 800 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 770 0 0 {name=l109 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 580 800 0 0 {name=l110 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 620 830 0 0 {name=l111 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 800 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 770 0 0 {name=l113 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 780 800 0 0 {name=l114 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 820 830 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 800 0 0 {name=l116 sig_type=std_logic lab=vss}
