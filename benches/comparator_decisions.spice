* comparator bench: decisions with noise sources at the inputs
.include "@HEADER@"
.include "@NETLIST@"

vdd vdd 0 @VDD@
vss vss 0 0
vclk clk 0 pulse(0 @VDD@ @DELAY@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)

@INPUTS@
vnoise_p g_p input_p dc 0 trrandom(2 @STEP@ 0 @AMPLITUDE@ 0)
vnoise_n g_n input_n dc 0 trrandom(2 @STEP@ 0 @AMPLITUDE@ 0)

xdut g_p g_n clk out_p out_n ready vdd vss nssar_comp
cout_p out_p 0 @LOAD_OUT@
cout_n out_n 0 @LOAD_OUT@
cready ready 0 @LOAD_OUT@

.control
set num_threads=1
tran @PRINT@ @STOP@ 0 @STEP@
linearize v(out_p) v(out_n) v(ready)
wrdata @DATA@ v(out_p) v(out_n) v(ready)
.endc
.end
