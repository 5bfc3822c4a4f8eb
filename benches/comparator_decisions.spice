* comparator bench: decisions with the noise of every device
.include "@HEADER@"
.include "@NETLIST@"

vdd vdd 0 @VDD@
vss vss 0 0
vclk clk 0 pulse(0 @VDD@ @DELAY@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)

* each g carries the conversion's load, fed through a noiseless resistor
@INPUTS@
rsource_p input_p g_p @OHM@ noisy=0
rsource_n input_n g_n @OHM@ noisy=0
cload_p g_p 0 @LOAD_G@
cload_n g_n 0 @LOAD_G@

xdut g_p g_n clk out_p out_n ready vdd vss @CELL@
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
