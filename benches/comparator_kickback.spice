* comparator bench: kickback, decision time and energy without noise
.include "@HEADER@"
.include "@NETLIST@"

* the bench switch stands in for S4 and the network that sets g
.model bench_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

vdd vdd 0 @VDD@
vss vss 0 0
@SOURCES@

sset_p g_p level_p set 0 bench_switch
sset_n g_n level_n set 0 bench_switch
cload_p g_p 0 @LOAD_G@
cload_n g_n 0 @LOAD_G@

xdut g_p g_n clk out_p out_n ready vdd vss nssar_comp
cout_p out_p 0 @LOAD_OUT@
cout_n out_n 0 @LOAD_OUT@
cready ready 0 @LOAD_OUT@

.control
set num_threads=1
tran 2p @STOP@ 0 20p
@MEASURES@
.endc
.end
