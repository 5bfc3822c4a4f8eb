* comparator bench: noise densities at the static bias
.include "@HEADER@"
.include "@NETLIST@"
.include "@OPEN@"

vdd vdd 0 @VDD@
vss vss 0 0
vclk clk 0 @VDD@

* differential input around the common mode
vcm cm 0 @COMMON@
vd d 0 dc 0 ac 1
ep g_p cm d 0 0.5
en g_n cm d 0 -0.5

* the latch nodes held low and x held part way through its integration
vo_p o_p 0 0
vo_n o_n 0 0
vhold hold 0 @HOLD@
rhold_p x_p hold @OHM@ noisy=0
rhold_n x_n hold @OHM@ noisy=0
cstatic_p x_p 0 @FARAD@
cstatic_n x_n 0 @FARAD@

xdut g_p g_n clk out_p out_n ready vdd vss x_p x_n o_p o_n nssar_comp_open

* input capacitance in reset, clock low
vreset_clk reset_clk 0 0
vreset_g reset_g 0 dc @COMMON@ ac 0
vreset_other reset_other 0 @COMMON@
xreset reset_g reset_other reset_clk reset_out_p reset_out_n reset_ready vdd vss nssar_comp

.control
set num_threads=1
op
let hold_current = i(vhold)
let x_level = v(x_p)
print hold_current x_level
@BIASES@
noise v(x_p,x_n) vd dec 20 @FIRST@ @LAST@ 1
setplot noise1
wrdata @DATA@ inoise_spectrum onoise_spectrum
set filetype=ascii
write @RAW@
alter vd acmag=0
alter vreset_g acmag=1
ac lin 1 1meg 1meg
let input_ff = 1e15 * imag(-i(vreset_g)) / (2 * pi * 1e6)
print input_ff
.endc
.end
