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
| nssar_ns | bC0, cC0 and the switches S1 to S4 of both sides, g shielded, with units of 3 um, b = 12 and c = 56 | drawn; DRC, LVS and extraction pass |
| nssar_dac | both binary DACs of 64 units a side in one common-centroid array of 3 um units, in a ring of dummy units | drawn; DRC, LVS and extraction pass |
| nssar_core | nssar_dac joined to nssar_ns, the capacitor core | drawn; DRC, LVS and extraction pass, and the network and weights benches run on it |
| nssar_comp | the comparator, a StrongARM latch with a PMOS input pair, in an n-well ring and a substrate ring | drawn; DRC, the guard ring check, LVS and extraction pass, and the comparator bench runs on it |
| nssar_boot | the bootstrapped input sampler of one side, with a main switch of 0.6 um and a boost capacitor of 9 um by 9 um | drawn; the sampler bench runs on two of it with the extracted core as their load |

The sizing record design/sizing.json holds every value that the generators read. Its
sources are given in the Sizing record of the reference converter. Its unit, b, c and
parasitic estimates are those that `bazshapesizer size specs/audio_band_4ms.yaml` chooses,
and a test holds them equal.

The sign-off's drc check judges every drawn cell. Its Magic run crashed on an earlier
layout with b = 8 and c = 48 in 7 of 14 runs. On the present layout 20 of 20 runs of
`signoff run signoff/nssar.toml --only drc` passed without a crash, as the README of the
layouts describes.

| path | contents |
|---|---|
| xschem/ | schematics, with literal device sizes |
| layout/ | Magic Tcl scripts that draw the layouts into build/layout |
| specs/ | converter specifications, the reference one first |
| benches/ | the entry scripts that signoff runs and the deck templates of the benches |
| bazshapesizer/benches/ | the code of the benches |
| bazshapesizer/decks/ | the ngspice decks that the commands fill in |
| bazshapesizer/ | the Python package, with the parasitic model that `size` reads |
| signoff/ | the sign-off configuration, the specification, the open items and the CI budget |
| design/ | the sizing record, its sources, and the device and wiring studies |
| doc/ | the design review table and the comparator's page |
| tests/ | unit tests, their inputs in tests/cases and the planted faults in tests/faults |

## Network bench

The bench drives the extracted nssar_core, with its own drawn DAC, through eight sample,
redistribution and conversion cycles in each of two cases, a full-scale case and a case
with the top plates at mid-supply. Ideal switches stand in for the sampler, which is not
drawn yet. The bench fits the voltage on g after each redistribution against the sampled
input and the stored residue, so that charge injection and offsets fall into a constant
term. It prints the fitted zero and attenuation of each case and side, the prediction from
the sizing record, the prediction from the extracted wiring, and the worst errors:

| figure | meaning |
|---|---|
| zero_error | largest absolute difference between the fitted and the predicted zero |
| attenuation_error_pct | largest difference between the fitted and the predicted attenuation, in percent |

`signoff run signoff/nssar.toml`, on the extracted core of the commit that resized it to
b = 12 and c = 56, reads at tt:

| value | zero | attenuation |
|---|---|---|
| predicted from the sizing record | 0.8411 | 6.706 |
| predicted from the extracted wiring, p and n | 0.8411, 0.8411 | 6.706, 6.707 |
| measured, full scale, p and n | 0.8431, 0.8436 | 6.713, 6.732 |
| measured, top at mid-supply, p and n | 0.8403, 0.8403 | 6.760, 6.761 |

Over the five corners the worst zero error is 0.0026, at ff_hot, and the worst attenuation
error is 1.41 %, at ff_cold. The prediction adds the plate A to plate B coupling of the record
to b, since it lies across bC0. The deck integrates with Gear's method, because the
trapezoidal rule stalled on the opening of S4 at two corners.

## Weights bench

The bench measures, on the extracted nssar_core at each corner and mismatch sample, what
the behavioural loop will run on. It samples a fixed input, closes S3 and S4, and grounds
the bit groups of one side at a time. Each group's step on g and on the top plate is
measured. A group's step alone swings the top plate by up
to half the supply, and the S3 junctions bend it, so the bench builds the weights from the
LSB's step and the major carry of each higher group, about a one-unit swing. The weights
are normalised so that both sides together hold 126 units. The same deck fits the zero and
the attenuation of each side, and `bazshapesizer.linearity` turns the weights into the
DAC's DNL and INL over every code, with the differential LSB of two units. The deck
integrates with Gear's method, because the trapezoidal rule stalled on the carry into bit3
of the n side in one of 60 mismatch samples at tt.

| figure | meaning |
|---|---|
| weight_bitK_p, weight_bitK_n | units of C0 that group K switches on each side |
| weight_error_pct | largest distance of a weight from its ideal value, in percent |
| dnl_lsb, inl_lsb | largest magnitude of the DNL and of the end-point INL, in LSB |
| zero_p, attenuation_p and those of n | the network of each side |

The same run reads:

| corner | largest weight error (%) | DNL (LSB) | INL (LSB) | zero, p | attenuation, p |
|---|---|---|---|---|---|
| tt | 0.38 | -0.0050 at code 8 | -0.0044 at code 28 | 0.8403 | 6.763 |
| ss_cold | 0.29 | +0.0059 at code 32 | -0.0051 at code 30 | 0.8413 | 6.728 |
| ss_hot | 0.31 | -0.0040 at code 8 | -0.0033 at code 28 | 0.8412 | 6.736 |
| ff_cold | 0.46 | -0.0061 at code 8 | +0.0043 at code 3 | 0.8393 | 6.798 |
| ff_hot | 0.33 | -0.0044 at code 32 | +0.0037 at code 19 | 0.8415 | 6.737 |

The largest weight error is that of the p side's LSB at every corner, which carries more
coupling from its bottom plate to its top plate line than the mean unit. At tt the
weights of bit5 to bit0 read 31.985, 16.002, 7.997, 3.999, 2.000 and 1.004 on the p side
and 32.017, 15.996, 7.998, 3.999, 2.001 and 1.002 on the n side. The project's own rows
dac_dnl and dac_inl hold both figures below 0.5 LSB. With `--samples 2` the two mismatch
samples at tt read different weights, for example bit5_p of 31.983 and 31.985 units.

`design/major_carry.py` checks the weights once against a second transistor-level run. It
sets the major-carry codes of each bit, 0111..1 against 1000..0, on the extracted core and
holds each carry step of the top plate to the weights within a quarter of a unit.

## Comparator bench

The bench runs on the extracted nssar_comp at each corner, with each g loaded as in a
conversion. Every transistor of the cell carries its own noise along the clock cycle, from
its density at its bias in a noiseless cycle. The bench finds the noiseless trip point and
fits the probability of a decision against six inputs about it with a normal distribution
function, at g common modes of 0 V and 0.1 V, and takes the larger noise. A static case at
tt checks the sizing of the noise sources against ngspice's noise analysis of the whole
cell. The bench also measures the step that a decision leaves on g when S4 opens, the
decision time on 1 mV and the energy of a decision. The document nssar_comp describes the
cell, the bench and the noise model of `size`.

| figure | row |
|---|---|
| noise_uv | comparator_noise, and at ff and 125 C at 1.62 V and 1.8 V comparator_noise_hot_supplies, the project's own |
| noise_error_pct | comparator_noise_agreement |
| kickback_uv | comparator_kickback, the project's own |
| decision_ns | comparator_decision, the project's own |

In `signoff run signoff/nssar.toml` on the commit that resized the comparator to a core
scale of 2, the noise reads 101.3 to 241.0 uV over the five corners and 185.9 and 182.6 uV
at the two crossings, at most 22.5 % from the prediction, the step on g at most 6.5 uV and
the decision at ss_cold 6.18 ns. The bench holds its noise for 0.2 ns, which reads about
10 % low (nssar_comp, section Results). The bench `guard_ring` runs the project's own
check of the comparator's guard rings (Layouts), which the row guard_ring holds at
no break.

## Sampler bench

The bench runs two extracted nssar_boot cells into the top plates of the extracted
nssar_core at each corner, and once more at each corner at the 1.98 V supply. Each of the
three tones of the loop gives a coherent record of 24 held samples, and an ideal switch
beside the cells gives the bench's numerical floor. The document nssar_boot describes the
cell, its sizing and the bench.

| figure | row |
|---|---|
| sfdr_db | sampler_sfdr, a stretch row |
| stress_v | sampler_stress, the project's own, at 1.98 V, out of reach (design review, R26) |
| forward_v | sampler_junctions, the project's own, at 1.98 V |

The bench drives each input from an ideal source, and its figures hold for a stiff source.
A resistive source needs a capacitor of tens of pF from each pin to ground, and 100 ohm
without one fails the stretch row sampler_sfdr at ss_cold (nssar_boot, section Input
drive). The bench also leaves S1 open,
where the converter closes it while sampling, so it does not see the off current of S3
that fails the stretch row at ff_hot once S1 is closed (nssar_boot, section Results).

## Command line

| command | does |
|---|---|
| `bazshapesizer size SPEC --out DIR` | chooses the unit capacitor, b and c for a specification with the behavioural loop, and sizes the comparator and the sampler |
| `bazshapesizer switch DIR --fin F --fs F` | sizes the bootstrapped sampler of DIR/sizing.json for a tone and a rate, predicts its transfer and runs its stress at the highest supply |
| `bazshapesizer ntf --bits N --b B --c C` | NTF zero, attenuation and comparator resolution from the charge equations and from an ideal-switch deck, with the stability check |
| `bazshapesizer record RECORD --out FILE` | writes a sizing record as Tcl variables for the layout scripts |

### size

`size` reads a converter specification, checks it, and chooses the unit capacitor, b and c
with the behavioural loop of the converter. It then sizes the comparator with a noise
model of its own, as the document nssar_comp describes, and the sampler with the sizing
code of `switch`, as the document nssar_boot describes. It writes nothing until all three
have ended. The switches S1 to S4 are not sized by `size` yet.

    bazshapesizer size specs/audio_band_4ms.yaml --out build/nssar

The specification is a YAML file:

| key | reference value | meaning |
|---|---|---|
| `name` | audio_band_4ms | name of the sizing, letters, digits and underscores |
| `kit` | sky130 | the kit, which must be under `PDK_ROOT` (sky130A) |
| `bits` | 6 | SAR bits N, 1 to 12 |
| `osr` | 10 | oversampling ratio, above 1 |
| `rate_hz` | 4.0e+6 | conversion rate |
| `band_hz` | 200.0e+3 | signal band, equal to rate_hz / 2 / osr |
| `supply_v` | min 1.62, nominal 1.8, max 1.98 | supply and reference range in V |
| `temperature_c` | min -40, max 125 | temperature range |
| `tone` | level_dbfs -1, band_edge_hz 191.47e+3, middle_hz 60.06e+3, low_hz 20.0e+3 | test tones and their level |
| `figures` | sndr_db 54, shaping_gain_db 10, power_uw 80, comparator_noise_uv 300, comparator_kickback_uv 100, area_mm2 0.12 | what the converter must meet |

PyYAML reads an exponent without a sign, as in `4.0e6`, as a string, so the file writes
`4.0e+6`. A missing, unknown or garbled key, a value out of range, a band that disagrees
with the rate and the OSR, an inverted range and a kit that is not on the machine are each
refused with a message that names the key.

#### Behavioural loop

bazshapesizer.loop runs the differential converter conversion by conversion, many runs at
once as one numpy array. Its network gains come from bazshapesizer.network, the same charge
equations that the network bench predicts with, including the parasitic lumps. Each
conversion samples the input, redistributes, makes N decisions and switches one group after
each decision, the last one included, so the residue left on g is the quantization error.
The loop carries:

| term | where it enters |
|---|---|
| bit weights of each side | the g step of each decision, ideal or as measured |
| comparator noise and offset | each decision |
| kickback | a step on the stored residue that follows the last decision |
| kT/C of the DAC sampling and of the bC0 reset | the sampled input |
| kT/C of S4 opening | the stored residue |

Each seed draws its own noise and the phase of the tone, the same in any batch. The
unplugged array is the same loop with cC0 removed and its parasitic left on g.

#### Coherent FFT

bazshapesizer.spectrum places a tone on the nearest bin with an odd index prime to the
record length, takes the FFT with no window, and sums the noise and distortion over the
bins below the band edge, DC and the signal bin excluded. At 8192 points and 4 MS/s,
191.47 kHz becomes 191.89 kHz on bin 393, 60.06 kHz becomes 60.059 kHz on bin 123 and 20 kHz becomes
20.02 kHz on bin 41. A
frequency that is not on such a bin is refused.

#### Search

The candidates are square cap_mim_m3_1 units of 2 to 6 um, b from 4 to 64 in steps of 4 and
c from 8 to 512 in steps of 8. The steps are those that the layout draws, in columns of 4
and 8. Each runs on 8192 points at the worst conditions of the specification: the lowest
supply for the signal, the highest temperature for kT/C, the comparator noise and kickback
at their figures (the kickback away from the side that the last decision found higher,
which costs more gain of the two senses), and no offset.

Every figure runs at thirteen input levels, the amplitude of -1 dBFS times 1 + 0.0025 k for
k = -6 to 6,
because the unplugged 6-bit array is barely dithered and its in-band noise swings by about
2 dB as the level moves by 0.5 %.

| figure | taken as |
|---|---|
| SNDR | the lowest over the levels and three tones, the band edge, 60.06 kHz (whose third harmonic lands in band) and 20.02 kHz, on each seed |
| shaping gain | the unplugged array's in-band noise power over the plugged array's, each averaged over the levels, at the band-edge tone, same seed |
| gain at the worst single level | the lowest ratio of any one level at the band edge, printed, gates nothing |
| gain at the low tone | the level-averaged ratio at 20.02 kHz, printed, gates nothing |

A candidate meets the figures when its worst of 30 seeds clears both the SNDR and the
shaping gain by 1 dB. `size` walks the candidates from the least total capacitance a side,
C0 (2^N + b + c), up, a block of 96 at a time, through four stages: the band edge plugged
and unplugged on the first seed, on the first six seeds, on all 30, and then the other two
tones on all 30. Every figure is a worst over the seeds, tones and levels run so far, so a
later stage can only lower it, and a candidate is dropped at the first stage that it misses.
The first candidate to meet the figures after the last stage is chosen.

The parasitic model holds each node's capacitance in fF, not in units of C0. Its device
parts are bazshapesizer/devices.yaml, with the input capacitance of the extracted
comparator on g. Its wiring parts are bazshapesizer/wiring.yaml, which `make g-wiring` fits
to extractions of nssar_ns drawn at 28 sizes. The wiring on g has a fixed part and a part
that grows with the cC0 block, whose straps stay on g when cC0 is unplugged. The unit
capacitance of each width is measured in ngspice at tt.

`size` also reports the c_p headroom: it adds capacitance to g in steps of an eighth of
c_p, runs each step through the same stages without the margin, and gives the largest
addition at which every seed still meets both rows. The walk stops at the first step that
misses.

| file | contents |
|---|---|
| sizing.json | spec name, bits, unit, b, c, the parasitic estimates with the model and its sources, the timing, the comparator's devices, the load on g with the kickback charge it allows, the predicted comparator figures at the five corners, and the list of sections not sized yet |
| size_report.txt | conditions, search, chosen sizing, its figures and c_p headroom, the comparator's search and predictions, and the candidates that ran every stage |
| candidates.csv | every candidate that ran, with the stage it ended at, its seeds, tones and figures |
| spectrum.png | output spectra of the chosen sizing on the first seed at -1 dBFS, plugged at the three tones and unplugged at the band edge and 20.02 kHz |

| exit status | meaning |
|---|---|
| 0 | a sizing was chosen and written |
| 1 | no candidate meets the figures (the message gives the nearest), or a run failed |
| 2 | the specification or an argument is refused |

On the reference specification it chooses 3 um units of 19.845 fF, b = 12 and c = 56,
2.620 pF a side, with c_p of 37.7 fF (1.90 units). Its worst of 30 seeds reads an SNDR of
58.41 dB, at 20.02 kHz, and a shaping gain of 11.11 dB over the levels. The gain at the
worst single level reads 9.60 dB, below the row, and the gain at 20.02 kHz 9.62 dB. Every
seed still meets both rows with c_p grown by 33.0 fF. The record holds the load on each g
during the conversion and the charge that the 100 uV kickback row allows on it. The
comparator gets a core scale of 2 with a tail of 0.5 um, and its model of every device's
noise predicts 97.7 to 226.2 uV over the five corners and both common modes of g, on the
commit that resized the comparator. The plan's start point, b = 16 and
c = 96, holds 6.06 pF a side with 4 um units and 3.49 pF with 3 um units. These figures are
from `bazshapesizer size specs/audio_band_4ms.yaml --out build/nssar` on the commit that
took the figures over thirteen levels and three tones. Read at -1 dBFS alone, as before that
commit, the search chose b = 4 and c = 24, which reads 9.88 dB on the level-averaged gain.

`make size-benchmark` times `size` on the reference specification once, and the loop runs
of one sizing, 30 seeds at thirteen levels of four runs each on 8192 points with their FFT,
best of three, both on one core with one BLAS thread. In its run on the commit that took
the figures over thirteen levels and three tones, on a machine of eight cores with other
work on the remaining cores, `size` took 110 seconds and the loop runs 2.3 seconds, and the
whole target 118 seconds. Of the time of `size`, about 60 seconds are the comparator's
ngspice runs. On the commit that added the command, `size` took 24.6 seconds. The comparator's model of every device's noise, added later, runs an injection deck and a
density deck at each corner and common mode of g, and the benchmark has not been run again
since.

### switch

`switch` sizes the bootstrapped sampler of a sizing record for a tone and a sampling rate,
each in Hz with an optional k or M suffix, and prints the sizes, the on-resistance over
the input range at each corner, the predicted HD2, HD3 and SFDR at the loop's three tones
and at the given tone, the boost droop, the settling, and the stress of every device in a
transient at the highest supply at ff and ss and both temperatures.

    bazshapesizer size specs/audio_band_4ms.yaml --out build/nssar
    bazshapesizer switch build/nssar --fin 191.47k --fs 4M

It writes the record's sampler section only when every rule is met and the section has
changed. On the reference sizing the stress rule is not met (nssar_boot, section
Stress), so `switch` prints its table and exits with status 1. Refused inputs exit with
status 2 and write nothing. The device figures come from bazshapesizer/tables, which
`make device-tables` writes (Sizing record of the reference converter, section Device
tables).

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
