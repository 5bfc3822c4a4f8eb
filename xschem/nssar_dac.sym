v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 330 {}
T {@symname} -50 335 0 0 0.3 0.3 {}
T {@name} -50 -30 0 0 0.3 0.3 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=top_p dir=inout}
T {top_p} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=top_n dir=inout}
T {top_n} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=bit5_p dir=inout}
T {bit5_p} -55 44 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=bit4_p dir=inout}
T {bit4_p} -55 64 0 0 0.2 0.2 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=bit3_p dir=inout}
T {bit3_p} -55 84 0 0 0.2 0.2 {}
L 7 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=bit2_p dir=inout}
T {bit2_p} -55 104 0 0 0.2 0.2 {}
L 7 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=bit1_p dir=inout}
T {bit1_p} -55 124 0 0 0.2 0.2 {}
L 7 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=bit0_p dir=inout}
T {bit0_p} -55 144 0 0 0.2 0.2 {}
L 7 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=bit5_n dir=inout}
T {bit5_n} -55 164 0 0 0.2 0.2 {}
L 7 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=bit4_n dir=inout}
T {bit4_n} -55 184 0 0 0.2 0.2 {}
L 7 -80 210 -60 210 {}
B 5 -82.5 207.5 -77.5 212.5 {name=bit3_n dir=inout}
T {bit3_n} -55 204 0 0 0.2 0.2 {}
L 7 -80 230 -60 230 {}
B 5 -82.5 227.5 -77.5 232.5 {name=bit2_n dir=inout}
T {bit2_n} -55 224 0 0 0.2 0.2 {}
L 7 -80 250 -60 250 {}
B 5 -82.5 247.5 -77.5 252.5 {name=bit1_n dir=inout}
T {bit1_n} -55 244 0 0 0.2 0.2 {}
L 7 -80 270 -60 270 {}
B 5 -82.5 267.5 -77.5 272.5 {name=bit0_n dir=inout}
T {bit0_n} -55 264 0 0 0.2 0.2 {}
L 7 -80 290 -60 290 {}
B 5 -82.5 287.5 -77.5 292.5 {name=vdd dir=inout}
T {vdd} -55 284 0 0 0.2 0.2 {}
L 7 -80 310 -60 310 {}
B 5 -82.5 307.5 -77.5 312.5 {name=vss dir=inout}
T {vss} -55 304 0 0 0.2 0.2 {}
