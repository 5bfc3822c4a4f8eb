* comparator bench: the noise of every device at the static bias
.include "@HEADER@"
.include "@NOISY@"

vdd vdd 0 @VDD@
vss vss 0 0
vclk clk 0 @VDD@
vcm g 0 @COMMON@

vo_p o_p 0 0
vo_n o_n 0 0
vhold hold 0 @HOLD@
rhold_p x_p hold @OHM@ noisy=0
rhold_n x_n hold @OHM@ noisy=0
cstatic_p x_p 0 @FARAD@
cstatic_n x_n 0 @FARAD@

xdut g g clk out_p out_n ready vdd vss x_p x_n o_p o_n nssar_comp_static

.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
let difference = v(x_p) - v(x_n)
wrdata @DATA@ difference
.endc
.end
