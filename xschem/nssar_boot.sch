v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=top}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MAIN
W=0.6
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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=INPUT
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
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=ASSIST
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=GROUND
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
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=CHARGE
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=PASS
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=DOWN
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=TRACK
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=UP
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=OFF
W=4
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=INVP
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=INVN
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CB model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l41 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l49 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l50 sig_type=std_logic lab=bottom}
