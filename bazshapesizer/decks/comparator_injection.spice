comparator sensitivity: a charge on one net of each copy, at one instant of the cycle
.lib {library} {process}
.temp {temperature}
.include {netlist}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {delay:g}n {edge:g}n {edge:g}n 20n 40n)
vcommon common 0 {common}
vgain_p gain_p 0 {gain_p}
vgain_n gain_n 0 {gain_n}

{copies}

.options klu
.control
set num_threads=1
set filetype=ascii
tran {step:g}n {stop:g}n 0 {step:g}n
write {data} {vectors}
.endc
.end
