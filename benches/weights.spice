* weights bench: bit-group steps and network of nssar_core
.include "@HEADER@"
.include "@NETLIST@"
* Gear integration, because the trapezoidal rule stalled on the carry into bit3 of
* the n side in one of 60 mismatch samples at tt
.option reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-17 method=gear

* ideal switches stand in for the sampler cell, which is not built yet
.model sampler sw vt=0.5 vh=0.1 ron=50 roff=1e12

vdd vdd 0 @VDD@
vss vss 0 0

xdut top_p top_n @BITS_P@ @BITS_N@ g_p g_n s1 s2 s3 s3_b s4 vdd vss nssar_core
ssample_p top_p in_p sample 0 sampler
ssample_n top_n in_n sample 0 sampler

@SOURCES@

.control
set num_threads=1
tran 0.05n @STOP@n 0 0.2n
@MEASURES@
.endc
.end
