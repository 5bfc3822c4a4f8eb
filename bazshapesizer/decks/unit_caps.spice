unit capacitors of cap_mim_m3_1 at tt
.lib {library} tt
{units}
.control
set num_threads=1
ac lin 1 1meg 1meg
{lets}
print {names}
.endc
.end
