comparator model at one corner: static bias, input capacitance and the integration
.lib {library} {process}
.temp {temperature}
.include {netlist}

vdd vdd 0 {vdd}
vss vss 0 0

* static bias of the integration: clock high, x held part way, latch nodes low
vbias_clk bias_clk 0 {vdd}
vbias_g bias_g 0 {common}
vbias_x bias_x 0 {hold}
vbias_o bias_o 0 0
xbias bias_g bias_g bias_clk bias_out_p bias_out_n bias_ready vdd vss bias_x bias_x bias_o bias_o nssar_comp_open

* input capacitance in reset, clock low
vreset_clk reset_clk 0 0
vreset_g reset_g 0 dc {common} ac 1
vreset_other reset_other 0 {common}
xreset reset_g reset_other reset_clk reset_out_p reset_out_n reset_ready vdd vss nssar_comp

* integration at zero input, and a decision on a small input
vclk clk 0 pulse(0 {vdd} {delay:g}n {edge:g}n {edge:g}n 20n 40n)
vzero zero 0 {common}
xzero zero zero clk zero_out_p zero_out_n zero_ready vdd vss nssar_comp
vsmall_p small_p 0 {small_p}
vsmall_n small_n 0 {small_n}
xsmall small_p small_n clk small_out_p small_out_n small_ready vdd vss nssar_comp

* noiseless cycles at each common mode of the noise, at zero input and on a small input
{cycles}

.options klu
.control
set num_threads=1
op
let gm = {gm}
let current = {current}
print gm current
ac lin 1 1meg 1meg
let input_ff = 1e15 * imag(-i(vreset_g)) / (2 * pi * 1e6)
print input_ff
tran 10p 14n 0 20p
let latch = (v(xzero.o_p) + v(xzero.o_n)) / 2
meas tran integration when latch={latch} rise=1
meas tran decision trig v(clk) val={half} rise=1 targ v(small_ready) val={half} rise=1
print integration decision
set filetype=ascii
write {data} {vectors}
.endc
.end
