# Working on bazshapesizer

## Building and checking

| command | does |
|---|---|
| `make` | builds the netlists and layouts from source into build/ |
| `make test` | runs the unit tests |
| `make ntf-benchmark` | times one `bazshapesizer ntf` call with its deck |
| `make size-benchmark` | times `bazshapesizer size` on the reference specification, and one loop run of 30 seeds, on one core |
| `make device-caps` | measures the device capacitances that the parasitic model's device parts come from |
| `make device-tables` | sweeps the switch devices at the five corners and writes bazshapesizer/tables/device_tables.json |
| `make g-wiring` | draws and extracts nssar_ns over a grid of sizes and writes the wiring model that `size` reads |
| `make signoff` | builds, then runs `signoff run signoff/nssar.toml` |
| `signoff run signoff/nssar.toml --only drc,lvs` | the quick loop while drawing |
| `signoff sim signoff/nssar.toml network --corner ss_cold --schematic` | one bench at one corner, before layout |
| `build/venv/bin/python design/major_carry.py --netlist N --header H --weights LOG` | holds the weights of a weights bench log to transistor-level runs at the major-carry codes |
| `signoff sim signoff/nssar.toml comparator --corner ss_cold` | the comparator bench at one corner, on the extracted nssar_comp |
| `klayout -b -r layout/guard_ring.py -rd gds=build/layout/nssar_comp.gds -rd cell=nssar_comp` | the project's own check of the comparator's guard rings |
| `.ci/run` | what CI runs, from a clean clone with an empty HOME |

The sign-off command is a tool of the machine. Nothing here wraps, copies or edits it, and
only its last line `SIGNOFF PASS` is signed off.

## Rules

- signoff/pending is the one list of what is not met. It also holds every cell, command,
  view and fault of the specification that is not built yet. A row is dropped as soon as
  it is met, and no row is added except one whose reason starts with 'tool:', for a
  failure of the sign-off command itself.
- signoff/nssar.limits.toml is the locked specification. No limit is changed and no rule
  is waived.
- A planted fault is a patch under tests/faults that the sign-off applies to a copy. Its
  first lines say that it is a deliberate test bug. The design is never made weaker so that
  a fault gets caught.
- A check or measurement written here has tests: a case just past each limit, unequal
  values in both orders wherever it picks a worst, and a missing or garbled input, which
  must fail. A check that cannot run fails.
- Each kind of figure that the sign-off does not simulate again is compared once with a
  hand calculation or a second simulation.
- A test case that fails stays in as a listed miss and is never swapped for one that passes.
- Every ngspice run uses one thread and fixed seeds, and limits are counts, not seconds.
- Schematics carry literal sizes. A subcircuit of the project's own is never given m=;
  the instance is repeated.
- Sources, small views and short reports are committed. GDS, waveforms and extraction
  output are not (.gitignore holds them out).
- Own test inputs go in tests/cases, files taken from elsewhere in tests/fixtures.
