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
The reference sizing is drawn at a core scale of 2 (section Sizing):

.. list-table::
   :header-rows: 1

   * - device
     - role
     - size (um)
   * - input pair, a side
     - pfet_01v8, gates on g, drawn as two halves in a cross quad
     - 32 / 0.3, 16 fingers
   * - tail
     - pfet_01v8 from vdd, gate on clk_b, drawn as two halves
     - 2 / 0.5
   * - integration capacitor, a side
     - pfet_01v8, gate on x, channel on vdd
     - 5 / 2
   * - latch
     - pfet_01v8 and nfet_01v8, cross-coupled
     - 2 / 0.15 each
   * - reset, four
     - nfet_01v8 on x_p, x_n, o_p, o_n, gate on clk_b
     - 1 / 0.15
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

``size`` sizes the comparator after the capacitor search. It walks a core scale s of 1, 1.25,
1.5, 1.75, 2, 2.5 and 3, which multiplies the widths of the input pair (and its fingers),
the tail, the integration capacitors, the latch devices and the reset devices. The clock
inverter, the buffers and the ready gate keep their sizes. Scaling keeps the time constants
of x and lowers every noise that ends as a charge on a node, at s times the energy of the
scaled devices and a larger input capacitance. At each scale the tail length runs from
0.6 um down until the decision on 1 mV at ss_cold meets its aim, a quarter of each decision's
share of the conversion held to 85 %, because the cell as first drawn decided up to 8 %
slower after extraction than the model with that drawing's wiring. The first scale whose
predicted noise at the noisiest corner and common mode meets the noise aim is chosen. The
model read 10 % below a transient whose noise was held for 25 ps (R34), so the aim is the
row's 300 uV times 0.85 over 1.10, 231.8 uV, which leaves 15 % for the bench's statistics
and the 125 C crossings of the supplies. The input capacitance in reset must stay within the
comparator's share of c_p, the estimate in the parasitic model plus the c_p headroom that
the capacitor search found.

Noise model
~~~~~~~~~~~

The model of ``bazshapesizer.comparator`` counts the channel noise of every device along
the cycle, as a linear time-varying system about a noiseless cycle of the schematic with
wiring estimates of 5.9 fF on each x node and 3.1 fF on each latch node. It runs at both
common modes of g and takes the larger.

1. A noiseless cycle at zero input gives every net's voltage, and one on a 10 uV input the
   gain from g to the differential latch nodes. The sensing instant is where that gain
   reaches 200, well into the regeneration.
2. Each device's one-sided drain current density S(t) at its bias comes from the same
   device copies as the bench's (bazshapesizer/devicenoise.py).
3. One deck holds a copy of the comparator for each injection: a charge of 3 aC on x_n,
   o_n or a_n at each of 3 instants during the clock edge and 12 from the reset's opening
   to the sensing instant. Each copy's differential latch voltage at the sensing instant,
   less that of an uncharged copy, over the gain from g, is the sensitivity h(t) of that
   net referred to the input. The p nets take the negative of their n twins, and every run
   checks that twice the charge gives twice the response and a p charge the negative,
   within 3 %.
4. A device whose drain and source nets have sensitivities h_d and h_s adds the integral
   of S / 2 (h_d - h_s)^2 over time. A reset device adds instead k T C h^2 of its node at
   the opening, with C from the voltage step that the known charge gives there, because
   its noise ends as kT/C whatever its time constant.

The model gives the share of each device group in the result: the input pair, the tail,
the latch PMOS and NMOS, the reset of x and of o, and the rest. The same deck gives the
input capacitance in reset, gm and the integration time at the static bias, and the
decision time on 1 mV. The predictions at the five corners are written into the record,
and the comparator bench holds them against ngspice on the extracted cell.

Comparator bench
----------------

The bench is a command bench, benches/comparator.py, that runs on the extracted cell at
each corner with the sign-off's header and netlist. It reads the noise at two common modes
of g, 0.1 V, where g sits in the middle of a conversion, and 0 V, where it sits at the last
and finest decisions. ``noise_uv`` is the larger of the two. In every run each g carries the
record's load on g during a conversion, fed through a noiseless 100 ohm resistor from a
source that changes level at the start of each reset.

Device noise along the cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every transistor of the extracted cell carries its own noise, the input pair, the tail, the
latch, the reset devices, the clock inverter and the buffers alike. Two noiseless cycles,
150 uV either side of the trip point, give the voltage of every net along the cycle. Each
device's bias is read every 0.25 ns over the cycle and every 25 ps from 0.3 ns before to
0.7 ns after the rising clock edge, where the reset opens and the integration starts. One
ngspice noise analysis holds a copy of each device at each distinct bias, rounded to 1 mV,
with ideal sources at its four terminals and its drain current summed into a 1 ohm load.
Each copy's contribution in that analysis, the mean power from 100 MHz to 1 GHz, is the
device's one-sided drain current density at that instant, and the two cycles' densities are
averaged. bazshapesizer/devicenoise.py writes and reads this analysis. A test holds it
against 4 k T g of an nfet at zero drain voltage, where the model gives 0.8 of it.

The copy of the extracted subcircuit then gets, across the drain and source of each device,
a current that is a ``trrandom`` draw of unit rms, held for 0.2 ns, times the device's
rms current for one step, a piecewise-linear function of the time within the cycle. A
source that holds a Gaussian draw of rms value A for a step has a one-sided density of
2 A^2 step at low frequency, so A = sqrt(S / (2 step)). ngspice's ``trnoise`` source draws
a new sequence on every run on this machine whatever the seed: with ``.option seed``,
``set rndseed`` in the control block, ``setseed`` and a ``.spiceinit`` that sets
``rndseed``, two runs of one deck gave two different sequences. ``trrandom`` follows the
seed that the sign-off's header sets with ``.option seed``, seed 1 at every corner, so a
run can be repeated. The bench prints the seed as ``noise_seed`` and refuses a header that
sets none.

A held draw passes little noise above half the inverse of its step, and the regenerating
latch integrates noise well above that, so the figure depends on the step. A step of 0.2 ns
reads as one of 0.1 ns within the fit's error at half the CPU time, and both read low
(Results).

Static case
~~~~~~~~~~~

At tt the bench checks the sizing of the sources at a static bias of the integration: the
clock high, each x node held at 0.25 V through a noiseless 1 kohm resistor and loaded with
1 pF, the latch nodes held at vss. There every device carries a held source of constant rms
current sized from its density at that bias, and a 1 us transient gives the variance of
x_p - x_n. ngspice's noise analysis of the whole cell at the same bias gives each device's
contribution at the output, and that over the device's own density is its gain. The
expected variance is the sum over the devices of each density times its gain, shaped by the
sinc^2 of the held steps, integrated from 1 kHz to 100 GHz. The two rms values must agree
within 15 %, or the bench fails. A source sized without the factor 2 of the one-sided
density misses by 41 %, and one twice too large by 100 %. The test
``test_static_case_catches_a_factor_of_two`` holds both against an RC.

Decisions and fit
~~~~~~~~~~~~~~~~~

The offset of the extracted cell moves its trip point by millivolts, so the bench first finds
the trip point without noise at each common mode, in a sweep of 1 mV steps from -16 to 16 mV
and then one of 20 steps inside the interval that holds the crossing. One transient with the
noisy cell then makes 144 decisions at six inputs about the trip point, plus and minus a
half, one and one and a half times the record's predicted noise at the corner, near where a
decision tells most about the width of the transition. The noiseless runs step at most
50 ps, because a decision near the trip point taken with 0.2 ns steps can come out either
way. Each decision resets for 1.5 ns and evaluates
for one and a half times the noiseless decision time of the two cycles, rounded up to
0.5 ns, at least 3 ns and at most 14 ns. A decision that has not reached ``ready`` by the end
of its evaluation counts as undecided, and more than 1 % undecided fails the bench.

``bazshapesizer.probit`` fits the probability of a high ``out_p`` against the input with a
normal distribution function by maximum likelihood. Its sigma is the noise and its mean the
offset. It refuses a set of levels that does not span the transition, one where every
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
     - input-referred noise, the larger sigma of the fits at the two common modes
   * - noise_uv_0mv, noise_uv_100mv
     - sigma of the fit at each common mode, with its standard error in
       noise_fit_error_uv_0mv and noise_fit_error_uv_100mv
   * - noise_error_pct
     - distance of noise_uv from the record's prediction, in percent of the prediction
   * - offset_uv_0mv, trip_uv_0mv (and at 100 mV)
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

``signoff run signoff/nssar.toml`` on the commit that resized the comparator to a core scale
of 2 gives, on the extracted nssar_comp, with the noise drawn under seed 1 and held for
0.2 ns:

.. list-table::
   :header-rows: 1

   * - corner
     - noise at 0 V (uV)
     - noise at 0.1 V (uV)
     - predicted (uV)
     - noise_error_pct
     - kickback_uv, after out_p and after out_n
     - decision_ns
     - energy_fj
   * - tt
     - 109.1 +- 14.2
     - 104.7 +- 13.1
     - 133.5
     - 18.3
     - -6.5, 5.5
     - 3.68
     - 876
   * - ss_cold
     - 101.3 +- 13.7
     - 85.0 +- 10.8
     - 97.7
     - 3.7
     - -3.8, 5.1
     - 6.18
     - 566
   * - ss_hot
     - 241.0 +- 35.3
     - 147.4 +- 19.0
     - 196.7
     - 22.5
     - -3.5, 5.1
     - 5.09
     - 699
   * - ff_cold
     - 96.1 +- 12.3
     - 112.3 +- 15.2
     - 107.5
     - 4.5
     - -4.7, 6.1
     - 2.52
     - 1079
   * - ff_hot
     - 212.8 +- 27.6
     - 183.5 +- 23.0
     - 226.2
     - 5.9
     - -3.0, 4.6
     - 2.59
     - 1292
   * - ff, 125 C, 1.62 V
     - 185.9 +- 23.7
     - 139.6 +- 17.9
     -
     -
     - -2.9, 5.2
     - 3.77
     - 758
   * - ff, 125 C, 1.8 V
     - 182.6 +- 23.1
     - 177.8 +- 22.2
     -
     -
     - -3.0, 4.6
     - 3.06
     - 1008

Every corner meets the rows comparator_noise (300 uV), comparator_noise_agreement (30 %),
comparator_kickback (100 uV) and comparator_decision (7.08 ns), and the two crossings meet
comparator_noise_hot_supplies (300 uV). The static case at tt reads 61.23 uV in the
transient against 58.58 uV from the noise analysis, +4.5 %. The two common modes differ by
more than their fits' errors at ss_hot, where 0 V reads 241.0 uV and 0.1 V 147.4 uV, and
the model's 196.7 uV lies between them. Outside the rows, ``signoff sim signoff/nssar.toml
comparator --corner ss_hot --at vdd=`` on the same commit reads 164.4 +- 21.8 uV at 0 V and
203.3 +- 27.3 uV at 0.1 V at 1.8 V, and 216.2 +- 29.8 and 192.6 +- 25.4 uV at 1.98 V.

The bench reads low by the steps it holds its noise for (R34). On the cell before the
resize, at ff_hot and 0 V with 540 decisions, it read 276, 282, 304 and 328 uV with steps of
0.2, 0.1, 0.05 and 0.025 ns, and the model gives 297.5 uV there. The model predicts
226.2 uV at ff_hot for the resized cell, so a bench with steps of 25 ps would read about
250 uV.

With the bench as it stood before its last three changes (noise held for 0.1 ns, inputs at
1 to 2 times the prediction, and bias instants 25 ps apart only about the clock edge), the
cell before the resize (core scale 1) read at 0 V and 0.1 V:
179.0 and 176.4 uV at tt, 180.5 and 103.3 at ss_cold, 243.6 and 206.0 at ss_hot, 129.5 and
143.2 at ff_cold, and 278.1 and 258.3 uV at ff_hot, against the box-car model's 143.2,
114.2, 185.6, 117.6 and 192.2 uV, 46 % off at ff_hot. At 125 C it read 285.3 uV at ff and
1.62 V, 330.8 uV at ff and 1.8 V, 249.8 uV at ss and 1.8 V and 282.8 uV at ss and 1.98 V,
each at 0 V. These runs are ``signoff sim signoff/nssar.toml comparator`` at each corner,
with ``--at vdd=`` for the crossings, on the working tree before the resize. The step study
above ran the same transient outside the bench.

The step on g after a decision with out_p high is negative and the one after out_n high is
positive, so the step moves the residue away from the side found higher, by up to 6.5 uV on
the record's load of 1347.7 fF. The record keeps both signs under ``measured`` for the loop,
beside the charge that the 100 uV row allows on the load. On the first cell, half a
nanosecond after the clock falls the step was still up to 345 uV, and after 1 ns up to
27 uV, which is why S4 opens 2 ns after it.

The input capacitance of each side in reset is 24.62 fF at tt, 1.24 units of C0 (24.50 to
25.13 fF over the corners), against the 45.71 fF that c_p allows the comparator. The record's
parasitic model keeps the 12.74 fF of the first cell (design/sizing.rst, section Comparator).

Energy
~~~~~~

The power budget of the plan gives the comparator 9 uW at tt and 12 uW at ff, 125 C and
1.98 V. At six decisions in every 250 ns, 24 million a second, the energy per decision gives
21.0 uW at tt and 31.0 uW at ff_hot, against 12.7 and 19.0 uW before the resize. Most of the
energy charges the two integration capacitors and the x wiring to the supply in every
decision, and the resize doubles the capacitors. With the other lines of the budget as the
plan gives them, the converter's estimate rises to about 51 uW at tt and 79 uW at ff_hot,
against the power row of 80 uW. The power bench of the converter is not built yet.
