boost capacitors of cap_mim_m3_1 in one section of the model library
.lib {library} {section}
{units}
.control
set num_threads=1
ac lin 1 1meg 1meg
{lets}
print {names}
.endc
.end
