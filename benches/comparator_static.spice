* comparator bench: noise sources at the static bias
.include "@HEADER@"
.include "@OPEN@"

vdd vdd 0 @VDD@
vss vss 0 0
vclk clk 0 @VDD@

vcm cm 0 @COMMON@
vnoise_p g_p cm dc 0 trrandom(2 @STEP@ 0 @AMPLITUDE@ 0)
vnoise_n g_n cm dc 0 trrandom(2 @STEP@ 0 @AMPLITUDE@ 0)

vo_p o_p 0 0
vo_n o_n 0 0
vhold hold 0 @HOLD@
rhold_p x_p hold @OHM@
rhold_n x_n hold @OHM@
cstatic_p x_p 0 @FARAD@
cstatic_n x_n 0 @FARAD@

xdut g_p g_n clk out_p out_n ready vdd vss x_p x_n o_p o_n nssar_comp_open

.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
let difference = v(x_p) - v(x_n)
wrdata @DATA@ difference
.endc
.end
