sampler bench: nssar_boot on each top plate of nssar_core
.options method=gear reltol=1e-4

.param period=250n delay=10n edge=1n width=60n fade=20n
.param count=24 warm=2
.param low=20019.53125 middle=60058.59375 band_edge=191894.53125
.param common={vdd/2} amplitude={0.891*vdd/2}
.param opening={delay+width+1.5*edge}

* each cycle samples a tone at phase 2 pi m/count, and the phase jumps while the switch is open
.func cycle(t) {floor(t/period)}
.func record(n) {max(0, floor((n-warm)/count))}
.func slot(n) {(n-warm) - floor((n-warm)/count)*count}
.func tone(n) {record(n) < 0.5 ? low : record(n) < 1.5 ? middle : band_edge}
.func phase(t, n) {2*pi*tone(n)*(t - n*period - opening) + 2*pi*slot(n)/count}
.func blend(t) {min(1, (t - cycle(t)*period)/fade)}
.func smooth(u) {u*u*(3 - 2*u)}
.func wave(t) {(1 - smooth(blend(t)))*sin(phase(t, cycle(t) - 1)) + smooth(blend(t))*sin(phase(t, cycle(t)))}

vdd vdd 0 {vdd}
vss vss 0 0
bin_p in_p 0 v={common + amplitude*wave(time)}
bin_n in_n 0 v={common - amplitude*wave(time)}
vsample sample 0 pulse(0 {vdd} {delay} {edge} {edge} {width} {period})

xboot_p in_p top_p sample vdd vss nssar_boot
xboot_n in_n top_n sample vdd vss nssar_boot

* The core's bit lines sit at the reference and S1 to S4 are open. The converter closes S1
* while sampling, and S3's off current into the grounded plate A then holds the top plate
* below the input at ff_hot, which this bench does not see.
vprobe_p top_p load_p 0
vprobe_n top_n load_n 0
xcore load_p load_n vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd g_p g_n 0 0 0 vdd 0 vdd vss nssar_core

* ideal sampler into the same load, for the bench's numerical floor
sref_p in_p reference_p sample 0 ideal
sref_n in_n reference_n sample 0 ideal
cref_p reference_p 0 1.34p
cref_n reference_n 0 1.34p
.model ideal sw(vt={vdd/2} vh=0 ron=1 roff=1e15)

* each top plate starts at the first cycle's sample, so the warm-up cycles start settled
* ngspice's parameter parser knows no pi, so the turn is written out
.param turn=6.283185307179586
.param first={amplitude*sin(turn*(count-warm)/count)}
.param first_p={common+first} first_n={common-first}
.ic v(load_p)={first_p} v(load_n)={first_n}

.control
set num_threads=1
tran 0.1n 18.5u 0 0.5n
set wr_singlescale
set numdgt=15
set wr_vecnames
wrdata sampler.data v(vdd) v(vss) v(sample) v(in_p) v(in_n) v(top_p) v(top_n) v(reference_p) v(reference_n) i(vprobe_p) i(vprobe_n)
+ v(xboot_p.gate) v(xboot_p.bottom) v(xboot_p.boost) v(xboot_p.pass_gate) v(xboot_p.sample_b) v(xboot_n.gate) v(xboot_n.bottom) v(xboot_n.boost) v(xboot_n.pass_gate) v(xboot_n.sample_b)
.endc
.end
