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
| Python 3.9 or later | the tool itself (click, sympy, numpy, matplotlib, PyYAML; pytest for the tests) |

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
| bazshapesizer/decks/ | the ngspice decks that the benches and the ntf command fill in |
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
| `bazshapesizer ntf --bits N --b B --c C` | NTF zero, attenuation and comparator resolution from the charge equations and from an ideal-switch deck, with the stability check |
| `bazshapesizer record RECORD --out FILE` | writes a sizing record as Tcl variables for the layout scripts |

### ntf

`ntf` solves the charge equations of the zero-only network without parasitics, with b and c
in units of C0, and runs the same network as an ideal-switch ngspice deck. The deck holds
2^N unit capacitors per DAC (MSB group first, the last unit never switched), bC0, cC0, and
S1 to S4 as ngspice `sw` elements. It runs the full-scale stimulus of the network bench for
eight cycles, and the zero and attenuation of each side are fitted as in that bench. The
deck, its header and its log stay in the run folder.

| option | default | meaning |
|---|---|---|
| `--bits` | | SAR bits N, 1 to 12 |
| `--b`, `--c` | | bC0 and cC0 in units of C0, positive |
| `--vdd` | 1.8 | supply and reference in V, differential full scale 2 VDD |
| `--osr` | 10 | oversampling ratio, above 1 |
| `--input-dbfs` | -1 | input level that the stability check judges, 0 or below |
| `--out` | build/ntf | run folder of the deck |
| `--json` | | writes every printed figure to a JSON file |
| `--plot` | | draws the NTF magnitude against frequency, with the band edge marked, into a PNG file |

The bound of 12 bits keeps the deck to 8,192 unit capacitors. The deck's run time grows
with 2^N. `bazshapesizer ntf --bits 12 --b 16 --c 96` took 16 seconds on an idle machine of
eight cores, and a 14-bit deck, tried once before the bound was set, took 122 seconds.

It prints:

| figure | meaning |
|---|---|
| NTF zero z0 | coefficient of the stored residue, in NTF = 1 - z0 z^-1 |
| input attenuation A | the sampled input reaches g divided by A |
| comparator resolution | N + log2 A bits |
| comparator LSB | 2 VDD / (2^N A) |
| deck against the charge equations | the larger error of the two sides, against 1e-4 on the zero and 0.05 % on the attenuation |
| in-band suppression | in-band white-noise power of the NTF against the unshaped noise, (1 + z0^2) - 2 z0 sin(pi/OSR)/(pi/OSR) |
| sum of the impulse response | sum of the magnitudes of ntf(n) over 4096 terms |
| largest input | Vin,pp,max = FSR - Delta (sum - 1), with FSR = 2 VDD and Delta = FSR / 2^N |

The stability check follows the general linear model of the loop-filter paper, section III.
Its code takes any NTF as numerator and denominator polynomials in z^-1. An NTF with a pole
on or outside the unit circle, or whose impulse response has not fallen below 1e-12 of its
largest term within the last 64 of the 4096 terms, is reported unstable and is not summed.

The zero 0.943, the attenuation 17.5 and the comparator resolution of 10.13 bits from
"Noise Shaping in SAR ADC", section 3.1, are printed beside the results as a comparison
only. They follow from b = 2 and c = 32 and never decide the exit status.

| exit status | meaning |
|---|---|
| 0 | the deck agrees with the charge equations, the NTF is stable and the input level fits |
| 1 | the deck could not run or gave no figures (nothing is printed then), the deck disagrees, the NTF is unstable, or the input level does not fit |
| 2 | an argument is missing or out of range |

`bazshapesizer ntf --bits 6 --b 2 --c 16` prints:

```
ntf: N = 6 bits, b = 2, c = 16 (units of C0), VDD = 1.8 V, OSR = 10

figure                            charge equations    deck, p side    deck, n side
NTF zero z0                               0.891892        0.891892        0.891892
input attenuation A                       9.250000        9.249996        9.250000
comparator resolution (bits)                9.2095          9.2095          9.2095
comparator LSB at 1.8 V (mV)                6.0811          6.0811          6.0811

deck against the charge equations: agrees, zero within 1.3e-07 (limit 0.0001), attenuation within 4.5e-05 % (limit 0.05 %)
in-band suppression of the NTF, white noise at OSR 10: -13.88 dB (closed form)

comparison only, from "Noise Shaping in SAR ADC", section 3.1, never a pass mark:
  NTF zero 0.943, input attenuation 17.5, comparator resolution 10.13 bits

stability, general linear model of the loop-filter paper, section III:
  sum of |ntf(n)|       1.891892 over 4096 terms
  largest input         3.5498 V peak to peak differential, -0.122 dBFS
  input at -1 dBFS      fits
  verdict               stable, an input of -1 dBFS fits
```

For b = 16 and c = 96 the same command gives a zero of 0.882353 and an attenuation of 8.5
from the charge equations, and 0.882352 and 8.500003 from the p side of the deck.

`make ntf-benchmark` times the call above with its deck, five times. In its run on an
idle machine of eight cores, the best of the five took 2.8 seconds.
