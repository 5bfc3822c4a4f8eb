nssar_comp
==========

nssar_comp is the comparator of the converter. It decides on the residue nets g_p and g_n
once for each bit, on the clock of the SAR logic, and tells the logic when it has decided.

Design
------

The cell is a StrongARM latch with a PMOS input pair. During a conversion the common mode
of g runs from about 0.2 V down to ground, which leaves an NMOS pair without overdrive, so
the pair is PMOS. The StrongARM latch was chosen over a double-tail comparator and over a
preamplifier for three reasons. It integrates and regenerates on one clock phase, so the
logic drives one net. It draws no static current, which a preamplifier would against a
power budget of a few microwatts. Its reset pulls every inner node to vss, so both outputs
sit low in reset and the logic gets a ready signal from one gate.

While ``clk`` is low, the reset devices hold the drains of the input pair (x_p, x_n) and
the latch nodes (o_p, o_n) at vss and the tail is off. When ``clk`` rises, the tail turns
on and the input pair charges x_p and x_n, the side with the lower gate faster. Each x
node carries an integration capacitor, a PMOS whose channel sits on vdd. Once x is high
enough, the latch PMOS pass the current on to the latch nodes, the latch NMOS start to
conduct and the latch regenerates. The latch nodes drive the outputs through two
inverters each, and a NAND of the inverted latch nodes gives ``ready``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - g_p, g_n
     - input
     - residue nets, the comparator's inputs
   * - clk
     - input
     - high to decide, low to reset
   * - out_p
     - output
     - high when g_p was above g_n, low in reset
   * - out_n
     - output
     - high when g_n was above g_p, low in reset
   * - ready
     - output
     - high once either output is high, low in reset
   * - vdd, vss
     - supply
     -

The sizes are those of the sizing record, section ``comparator``, which ``size`` writes.
For the reference sizing:

.. list-table::
   :header-rows: 1

   * - device
     - role
     - size (um)
   * - input pair, a side
     - pfet_01v8, gates on g, drawn as two halves in a cross quad
     - 16 / 0.3, 8 fingers
   * - tail
     - pfet_01v8 from vdd, gate on clk_b, drawn as two halves
     - 1 / 0.5
   * - integration capacitor, a side
     - pfet_01v8, gate on x, channel on vdd
     - 2.5 / 2
   * - latch
     - pfet_01v8 and nfet_01v8, cross-coupled
     - 1 / 0.15 each
   * - reset, four
     - nfet_01v8 on x_p, x_n, o_p, o_n, gate on clk_b
     - 0.5 / 0.15
   * - clock inverter
     - pfet_01v8 and nfet_01v8, makes clk_b, drawn as two halves
     - 2 / 0.15 and 1 / 0.15
   * - buffers, four inverters
     - pfet_01v8 and nfet_01v8
     - 0.84 / 0.15 and 0.42 / 0.15
   * - ready NAND
     - pfet_01v8 and nfet_01v8
     - 0.84 / 0.15 each

The layout, its guard rings and its ports are described in layout/README.md.

Sizing
------

``size`` sizes the comparator after the capacitor search. The noise aim is two thirds of the
specification's comparator noise row at every corner. The decision on 1 mV at ss_cold gets a
quarter of each decision's share of the conversion, and the model is held to 85 % of that,
because the cell as first drawn decided up to 8 % slower after extraction than the model
with that drawing's wiring. The input capacitance in
reset must stay within the comparator's share of c_p, the estimate in the parasitic model
plus the c_p headroom that the capacitor search found.

The search walks the tail length from 0.6 um down and, for each, the integration
capacitor's width from 1 um up in steps of 0.5 um. A longer tail draws less current, which
keeps the input pair nearer weak inversion and costs less noise, but integrates more slowly.
The first pair that meets the noise aim at every corner and the decision aim at ss_cold is
chosen. The input pair, the latch, the reset devices and the buffers keep fixed sizes.

Noise model
~~~~~~~~~~~

The model of ``bazshapesizer.comparator`` takes the noise as the channel noise of the input
pair integrated over a box car. Each side's channel noise is 4 k T gamma / gm at the
gate, with gamma of 1, and a box car of length T passes a one-sided density S as a variance
of S / 2T. So the input-referred noise is

    sigma^2 = 8 k T gamma / (gm 2 T)

gm is that of one side at the static bias of the integration (clock high, x held at 0.25 V
and the latch nodes at vss), and T runs from the clock edge until the common mode of the
latch nodes reaches 0.3 V at zero input, where the latch NMOS start to conduct and the
regeneration takes over. Both come from one ngspice deck of the schematic at each corner,
with wiring estimates of 5.9 fF on each x node and 3.1 fF on each latch node from the
extraction of the cell as drawn. The same deck gives the input capacitance in reset and the
decision time on 1 mV. The predictions at the five corners are written into the
record, and the comparator bench holds them against ngspice on the extracted cell.

Comparator bench
----------------

The bench is a command bench, benches/comparator.py, that runs on the extracted cell at
each corner with the sign-off's header and netlist.

Noise sources
~~~~~~~~~~~~~

A .noise analysis at the static bias of the integration gives the differential
input-referred density. The bench brings x_p, x_n, o_p and o_n out as ports of a copy of
the extracted subcircuit, holds the latch nodes at vss and each x node at 0.25 V through a
noiseless 1 kohm resistor, and loads x with 1 pF. The density is the mean of the
input-referred noise from 100 MHz to 1 GHz, which must be flat within a factor of 1.3.

Each gate then gets a random source of half that density in series. A source that holds a
Gaussian draw of rms value A for a step of 0.2 ns has a one-sided density of 2 A^2 step at
low frequency, so A = sqrt(S / (2 step)). The sources are ngspice's ``trrandom`` sources.
ngspice's ``trnoise`` source, which the plan names, draws a new sequence on every run on
this machine whatever the seed: with ``.option seed``, ``set rndseed`` in the control
block, ``setseed`` and a ``.spiceinit`` that sets ``rndseed``, two runs of one deck gave
two different sequences. ``trrandom`` follows the seed that the sign-off's header sets
with ``.option seed``, seed 1 at every corner, so a run can be repeated. The bench prints
the seed as ``noise_seed`` and refuses a header that sets none.

Static case
~~~~~~~~~~~

At tt the bench runs the same static bias in .tran with the noise sources in place of the
device noise, for 2 us, and takes the variance of x_p - x_n. .noise gives the gain from the
input to that difference, and the expected variance is the input density times that gain,
shaped by the sinc^2 of the held steps, integrated from 1 kHz to 100 GHz. The two rms values
must agree within 15 %, or the bench fails. A source sized without the factor 2 of the
one-sided density misses by 41 %, and one twice too large by 100 %. The test
``test_static_case_catches_a_factor_of_two`` holds both against an RC.

Decisions and fit
~~~~~~~~~~~~~~~~~

The offset of the extracted cell moves its trip point by millivolts, so the bench first finds
the trip point without noise, in a sweep of 1 mV steps from -16 to 16 mV and then one of 20
steps inside the interval that holds the crossing. One long transient with the noise
sources then makes 540 decisions at nine inputs about the trip point, 0, plus and minus 75,
150, 225 and 300 uV, each held for one clock period of 14 ns with 12 ns to decide. Each
decision draws fresh noise, since the sources step through one sequence for the whole run.
A decision that has not reached ``ready`` within 12 ns counts as undecided, and more than
1 % undecided fails the bench.

``bazshapesizer.probit`` fits the probability of a high ``out_p`` against the input with a
normal distribution function by maximum likelihood. Its sigma is ``noise_uv`` and its mean
``offset_uv``. It refuses a set of levels that does not span the transition, one where every
level gives one decision only, and one whose fraction of ones falls as the input rises.

Kickback, decision time and energy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A noiseless transient loads each g with the record's capacitance on g during a conversion:
cC0, the S4 and wiring parasitics on g and plate B, and bC0 in series with the DAC top
plate. A bench switch sets g to the trip point plus or minus 1 mV and opens. The comparator
decides for 8 ns and resets, and the differential step on g 2 ns after the clock falls,
where S4 opens (the record's ``reset_ns``), less the difference before the decision, is the
kickback of that sign. The bench prints both signs and the larger magnitude as
``kickback_uv``, which the project's row comparator_kickback holds below 100 uV. The same
runs give the decision time from the clock edge to ``ready`` and the energy from vdd over
one period.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - noise_uv
     - input-referred noise, sigma of the fit
   * - noise_error_pct
     - distance of noise_uv from the record's prediction, in percent of the prediction
   * - offset_uv, trip_uv
     - mean of the fit, and the noiseless trip point
   * - static_error_pct
     - the static case, at tt only
   * - input_ff, input_units
     - input capacitance of one side in reset, in fF and in units of C0
   * - kickback_uv
     - step left on g when S4 opens, the larger of the two signs
   * - decision_ns
     - clock edge to ``ready`` on 1 mV, the slower of the two signs
   * - energy_fj, power_uw
     - energy from vdd over one decision and reset, and that energy at the record's bits
       times the conversion rate

Results
-------

``signoff run signoff/nssar.toml`` on the commit that added the cell gives, on the extracted
nssar_comp, with the noise drawn under seed 1:

.. list-table::
   :header-rows: 1

   * - corner
     - noise_uv
     - fit's standard error (uV)
     - predicted (uV)
     - noise_error_pct
     - trip_uv
     - kickback_uv, after out_p and after out_n
     - decision_ns
     - energy_fj
   * - tt
     - 153.7
     - 10.7
     - 143.2
     - 7.3
     - 75
     - -3.5, 7.0
     - 3.74
     - 526
   * - ss_cold
     - 112.5
     - 8.2
     - 114.2
     - 1.5
     - 25
     - -2.0, 5.3
     - 6.51
     - 347
   * - ss_hot
     - 193.6
     - 14.4
     - 185.6
     - 4.3
     - 125
     - -3.3, 6.0
     - 5.18
     - 423
   * - ff_cold
     - 125.9
     - 8.9
     - 117.6
     - 7.0
     - 75
     - -4.7, 7.1
     - 2.61
     - 643
   * - ff_hot
     - 205.6
     - 15.6
     - 192.2
     - 7.0
     - 125
     - -2.7, 6.1
     - 2.54
     - 786

Every corner meets the rows comparator_noise (300 uV), comparator_noise_agreement (30 %),
comparator_kickback (100 uV) and comparator_decision (7.08 ns). The noise at ff_hot exceeds
the aim of 200 uV that ``size`` sized for, by less than the fit's standard error. The static
case at tt reads 44.09 uV in the transient against 44.16 uV from .noise, -0.2 %.

The step on g after a decision with out_p high is negative and the one after out_n high is
positive, so the step moves the residue away from the side found higher, by up to 7.1 uV on
the load of b = 4 and c = 24, 573.6 fF.

The core was then resized to b = 12 and c = 56, which raises the load on g that the record
holds. On it, ``signoff run signoff/nssar.toml`` on the commit of the resize gives the same
noise, and:

.. list-table::
   :header-rows: 1

   * - corner
     - kickback_uv, after out_p and after out_n
     - decision_ns
     - energy_fj
   * - tt
     - -1.7, 3.4
     - 3.72
     - 529
   * - ss_cold
     - -1.1, 2.4
     - 6.45
     - 348
   * - ss_hot
     - -1.5, 2.5
     - 5.16
     - 425
   * - ff_cold
     - -2.1, 3.0
     - 2.60
     - 648
   * - ff_hot
     - -1.3, 2.6
     - 2.53
     - 793

The record keeps both signs of this run under ``measured`` for the loop, beside the charge
that the 100 uV row allows on the load. The largest step, 3.4 uV, is 4.6 aC. On the load of
b = 4 and c = 24, half a nanosecond after the clock falls the step was still up to 345 uV
(ss_hot), and after 1 ns up to 27 uV, which is why S4 opens 2 ns after it.

The input capacitance of each side in reset is 12.74 fF at tt, 0.64 units of C0 (12.73 to
12.99 fF over the corners), of which about 3.6 fF is wiring on g. With S4 and the wiring of
nssar_ns on g it gave c_p of 27.3 fF, 1.38 units, at b = 4 and c = 24, and gives 37.7 fF,
1.90 units, at b = 12 and c = 56.

Energy
~~~~~~

The power budget of the plan gives the comparator 9 uW at tt and 12 uW at ff, 125 C and
1.98 V. At six decisions in every 250 ns, 24 million a second, the energy per decision on
the load of b = 12 and c = 56 gives 12.7 uW at tt and 19.0 uW at ff_hot, so the comparator
exceeds its line by 3.7 and 7.0 uW. Most of the energy charges the two integration capacitors and x's wiring to the
supply in every decision. With the other lines of the budget as the plan gives them, the
converter's estimate rises to about 43 and 67 uW against the power row of 80 uW. The power
bench of the converter is not built yet.
