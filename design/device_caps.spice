* switch capacitance on the nodes of nssar_ns at tt, 1.8 V, 27 C
.include "models.spice"
.temp 27

vdd vdd 0 1.8
vs1 s1 0 0
vs3 s3 0 0
vs3b s3_b 0 1.8
vs4 s4 0 1.8
vtop top 0 dc 0.9 ac 0
va a 0 dc 0.9 ac 0
vb b 0 dc 0.1 ac 0
vg g 0 dc 0.1 ac 0

xs1 a s1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 b s1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n top s3 a 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs3p a s3_b top vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs4 b s4 g 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* top and plate A with S3 open, then both together with S3 closed
foreach bias 0.1 0.5 0.9 1.3 1.7
  alter vtop dc=$bias
  alter va dc=$bias
  alter vs3 dc=0
  alter vs3b dc=1.8
  alter vtop ac=1
  ac lin 1 1e6 1e6
  let c_top = abs(imag(i(vtop))) / (2 * pi * 1e6) * 1e15
  set top_ff = $&c_top
  alter vtop ac=0
  alter va ac=1
  ac lin 1 1e6 1e6
  let c_plate_a = abs(imag(i(va))) / (2 * pi * 1e6) * 1e15
  set plate_a_ff = $&c_plate_a
  alter vs3 dc=1.8
  alter vs3b dc=0
  alter vtop ac=1
  ac lin 1 1e6 1e6
  let c_channel = abs(imag(i(vtop)) + imag(i(va))) / (2 * pi * 1e6) * 1e15 - $top_ff - $plate_a_ff
  alter vtop ac=0
  alter va ac=0
  echo bias $bias top_ff $top_ff plate_a_ff $plate_a_ff s3_channel_ff $&c_channel
end

* plate B and g with S4 closed
alter vb ac=1
ac lin 1 1e6 1e6
let c_plate_b = abs(imag(i(vb))) / (2 * pi * 1e6) * 1e15
set plate_b_ff = $&c_plate_b
alter vb ac=0
alter vg ac=1
ac lin 1 1e6 1e6
let c_g = abs(imag(i(vg))) / (2 * pi * 1e6) * 1e15
echo plate_b_ff $plate_b_ff g_ff $&c_g

.endc
.end
