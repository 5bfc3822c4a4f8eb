* comparator bench: noiseless cycles that give the bias of every device
.include "@HEADER@"
.include "@NETLIST@"

vdd vdd 0 @VDD@
vss vss 0 0
vclk clk 0 pulse(0 @VDD@ @DELAY@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)

@CELLS@

.control
set num_threads=1
tran 10p @STOP@ 0 10p
wrdata @DATA@ @VECTORS@
.endc
.end
