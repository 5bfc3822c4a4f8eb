sampler at the highest supply, with the band-edge tone
.lib {library} {process}
.temp {temperature:g}
.options method=gear reltol=1e-4
{subcircuit}
{instance}
vdd vdd 0 {vdd:g}
vss vss 0 0
vin in 0 sin({common:.6g} {amplitude:.6g} {tone:.6g} 0 0 -90)
{controls}
cload top 0 {load_f:.6g}
.ic v(top)={start:.6g}
.control
set num_threads=1
tran 0.1n {stop:g}n 0 {step:g}n
set wr_singlescale
set numdgt=15
set wr_vecnames
wrdata {data} {vectors}
.endc
.end
