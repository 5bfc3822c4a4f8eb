# bazshapesizer

bazshapesizer sizes a first-order, fully passive noise-shaping SAR ADC on SKY130 and proves
each sizing in simulation. The converter stores the quantization residue on cC0 and couples
it back through the attenuation capacitor bC0, with a two-input comparator and monotonic
switching. The repository also holds the reference converter that the tool signs off.

## Set-up

On a fresh machine with the tools below, two commands do all the set-up:

    make          # builds the reference design: netlists and layouts from source
    make test     # passes the tests

`make` creates a Python environment in build/venv and installs the package into it.
`make signoff` runs the sign-off on what was built.

## Tools

| tool | use |
|---|---|
| ngspice | every simulation |
| Magic | layout, extraction |
| netgen | LVS |
| xschem | schematics and their netlists |
| KLayout | DRC, and the project's own layout checks |
| `signoff` | the sign-off command |
| Python 3.9 or later | the tool itself (click, sympy, numpy, PyYAML; pytest for the tests) |

The PDK is sky130A under `PDK_ROOT`.

## Sign-off

The sign-off is the command `signoff run signoff/nssar.toml`. Only its last line,
`SIGNOFF PASS`, is signed off. `SIGNOFF OPEN` means that every failure is on the list of
open items, signoff/pending, which the CI script prints at its end. The specification is
signoff/nssar.limits.toml, a locked copy that is never edited here.

## Design

| cell | contents | state |
|---|---|---|
| nssar_ns | bC0, cC0 and the switches S1 to S4 of both sides, g shielded | drawn; DRC, LVS and extraction pass, and the network bench meets its rows |

The sizing record design/sizing.json holds every value that the generators read. Its
sources are given in design/sizing.rst.

| path | contents |
|---|---|
| xschem/ | schematics, with literal device sizes |
| layout/ | Magic Tcl scripts that draw the layouts into build/layout |
| benches/ | the benches that signoff runs |
| bazshapesizer/ | the Python package |
| signoff/ | the sign-off configuration, the specification, the open items and the CI budget |
| doc/ | the design review table |
| tests/ | unit tests, their inputs in tests/cases and the planted faults in tests/faults |

## Network bench

The bench puts the extracted nssar_ns behind two DACs of 64 kit MIM units and drives it
through eight sample, redistribution and conversion cycles in each of two cases, a
full-scale case and a case with the top plates at mid-supply. It fits the voltage on g
after each redistribution against the sampled input and the stored residue, so that
charge injection and offsets fall into a constant term. It prints the fitted zero and
attenuation of each case and side, the prediction from the sizing record, the prediction
from the extracted wiring, and the worst errors:

| figure | meaning |
|---|---|
| zero_error | largest absolute difference between the fitted and the predicted zero |
| attenuation_error_pct | largest difference between the fitted and the predicted attenuation, in percent |

In `signoff run signoff/nssar.toml` on the extracted cell, the bench reads at tt:

| value | zero | attenuation |
|---|---|---|
| predicted from the sizing record | 0.8810 | 8.683 |
| predicted from the extracted wiring | 0.8801 | 8.656 |
| measured, full scale, p and n | 0.8809, 0.8812 | 8.660, 8.673 |
| measured, top at mid-supply, p and n | 0.8797, 0.8797 | 8.696, 8.697 |

Over the five corners the worst zero error is 0.0017 at ff_cold and the worst attenuation
error is 0.72 % at ss_cold.

## Command line

| command | does |
|---|---|
| `bazshapesizer record RECORD --out FILE` | writes a sizing record as Tcl variables for the layout scripts |
