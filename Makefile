PDK ?= sky130A
PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
RECORD := design/sizing.json

.PHONY: all netlist layout test signoff device-caps device-tables g-wiring sampler-stress ntf-benchmark size-benchmark clean

all: netlist layout

$(BIN)/bazshapesizer: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e .[test]
	touch $@

CELLS := nssar_ns nssar_dac nssar_core nssar_comp nssar_boot

netlist: $(CELLS:%=build/xschem/%.spice)

# xschem writes its preferences into HOME and stops when the folder is missing
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
		--tcl "set top_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :[pwd]/xschem" \
		-o build/xschem -N $*.spice $<
	test -s $@

layout: build/layout/nssar_ns.gds build/layout/nssar_dac.gds build/layout/nssar_core.gds \
	build/layout/nssar_comp.gds build/layout/nssar_boot.gds

build/layout/sizing.tcl: $(RECORD) $(BIN)/bazshapesizer bazshapesizer/record.py bazshapesizer/placement.py
	mkdir -p build/layout
	PYTHONPATH=$(CURDIR) $(BIN)/bazshapesizer record $(RECORD) --out $@

SHARED := layout/draw.tcl layout/capacitors.tcl build/layout/sizing.tcl

build/layout/nssar_ns.gds: layout/nssar_ns.tcl $(SHARED)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nssar_ns.tcl < /dev/null > build/layout/nssar_ns.log 2>&1 \
		|| { tail -n 40 build/layout/nssar_ns.log; rm -f $@; exit 1; }
	test -s $@

build/layout/nssar_comp.gds: layout/nssar_comp.tcl $(SHARED)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nssar_comp.tcl < /dev/null > build/layout/nssar_comp.log 2>&1 \
		|| { tail -n 40 build/layout/nssar_comp.log; rm -f $@; exit 1; }
	test -s $@

build/layout/nssar_boot.gds: layout/nssar_boot.tcl $(SHARED)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nssar_boot.tcl < /dev/null > build/layout/nssar_boot.log 2>&1 \
		|| { tail -n 40 build/layout/nssar_boot.log; rm -f $@; exit 1; }
	test -s $@

# one Magic run draws the DAC and joins it to nssar_ns as drawn
build/layout/nssar_dac.gds build/layout/nssar_core.gds &: layout/nssar_dac.tcl layout/nssar_core.tcl \
		build/layout/nssar_ns.gds $(SHARED)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nssar_core.tcl < /dev/null > build/layout/nssar_core.log 2>&1 \
		|| { tail -n 40 build/layout/nssar_core.log; rm -f build/layout/nssar_dac.gds build/layout/nssar_core.gds; exit 1; }
	test -s build/layout/nssar_dac.gds && test -s build/layout/nssar_core.gds

# switch capacitance that the record's device estimates come from
device-caps:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/device_caps
	cp design/device_caps.spice build/device_caps/
	echo ".lib $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice tt" > build/device_caps/models.spice
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > build/device_caps/.spiceinit
	cd build/device_caps && SPICE_USERINIT_DIR=. ngspice -b device_caps.spice > device_caps.log 2>&1
	grep -E '^(bias|plate_b_ff)' build/device_caps/device_caps.log

# on-resistance, capacitance and off current of the switch devices at the five corners
device-tables: $(BIN)/bazshapesizer
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(BIN)/python design/device_tables.py --work build/device_tables --jobs 2 --out bazshapesizer/tables/device_tables.json

# wiring on g and plate A over a grid of drawn sizes, each drawn and extracted in a copy
g-wiring: $(BIN)/bazshapesizer
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(BIN)/python design/g_wiring.py --pdk $(PDK) --work build/g_wiring --jobs 3 --out design/g_wiring.txt

# stress of the sized sampler at the highest supply, in the attempts that the design review records
sampler-stress: $(BIN)/bazshapesizer
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(BIN)/python design/sampler_stress.py --work build/sampler_stress --out design/sampler_stress

# wall time of one ntf call with its deck, best of five
ntf-benchmark: $(BIN)/bazshapesizer
	$(BIN)/python -m timeit -n 1 -r 5 -s "import subprocess" \
		"subprocess.run(['$(BIN)/bazshapesizer', 'ntf', '--bits', '6', '--b', '2', '--c', '16', \
		'--out', 'build/ntf_benchmark'], check=True, stdout=subprocess.DEVNULL)"

# wall time of size on the reference spec and of the loop runs of one sizing, on one core
ONE_CORE := OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 taskset -c 0

size-benchmark: $(BIN)/bazshapesizer
	$(ONE_CORE) $(BIN)/python -m timeit -n 1 -r 1 -s "import subprocess" \
		"subprocess.run(['$(BIN)/bazshapesizer', 'size', 'specs/audio_band_4ms.yaml', \
		'--out', 'build/size_benchmark'], check=True, stdout=subprocess.DEVNULL)"
	$(ONE_CORE) $(BIN)/python -m timeit -n 1 -r 3 -s "from bazshapesizer import record, size, spec; \
		s = spec.load('specs/audio_band_4ms.yaml'); r = record.load('$(RECORD)'); \
		item = size.design(r['bits'], r['unit']['w_um'], r['unit']['c_ff'], r['b'], r['c'], size.load_parasitics())" \
		"size.evaluate(s, 6, [item], size.SEEDS)"

test: $(BIN)/bazshapesizer
	$(BIN)/python -m pytest -q

signoff: all
	signoff run signoff/nssar.toml

clean:
	rm -rf build
