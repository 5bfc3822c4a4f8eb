nssar_boot
==========

nssar_boot is the input sampler of one side of the converter. It connects the input to the
DAC top plate through one bootstrapped NMOS switch while ``sample`` is high, and holds the
sample on the top plate when ``sample`` falls.

Design
------

A boost capacitor is charged to the supply while the switch is open. While ``sample`` is
high it sits between the gate and the source side of the main switch, so the gate drive
stays near the supply whatever the input. All devices are kit devices, and the boost
capacitor is a cap_mim_m3_1 with its top plate on ``boost`` and its bottom plate on
``bottom``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - in
     - input
     - the input of this side, from a stiff source. The bench's figures are for an ideal
       source. A resistive source needs a capacitor of tens of pF from the pin to ground,
       and 100 ohm without one fails the stretch row sampler_sfdr at ss_cold (section Input
       drive).
   * - top
     - output
     - the DAC top plate of this side
   * - sample
     - input
     - high to sample, low to hold
   * - vdd, vss
     - supply
     - supply and ground

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - drain, gate, source, bulk
     - function
   * - main
     - nfet_01v8
     - in, gate, top, vss
     - the switch
   * - input
     - nfet_01v8
     - in, gate, bottom, vss
     - ties the capacitor's bottom plate to the input while the gate is boosted
   * - assist
     - nfet_01v8
     - in, sample, bottom, vss
     - holds the bottom plate at the input while the gate rises
   * - ground
     - nfet_01v8
     - bottom, sample_b, vss, vss
     - grounds the bottom plate while the switch is open
   * - charge
     - pfet_01v8
     - vdd, gate, boost, boost
     - charges the capacitor while the switch is open
   * - pass
     - pfet_01v8
     - gate, pass_gate, boost, boost
     - puts the capacitor on the gate while sampling
   * - down
     - nfet_01v8
     - pass_gate, sample, bottom, vss
     - turns pass on when sampling starts
   * - track
     - nfet_01v8
     - pass_gate, gate, bottom, vss
     - holds pass on at any input level
   * - up
     - pfet_01v8
     - pass_gate, sample, vdd, vdd
     - turns pass off when sampling ends
   * - off
     - nfet_01v8
     - gate, pass_gate, bottom, vss
     - discharges the gate into the bottom plate
   * - inverter_p, inverter_n
     - pfet_01v8, nfet_01v8
     - sample_b from sample
     - the complement of the sample control

When ``sample`` rises, down pulls pass_gate to the grounded bottom plate, pass turns on and
the gate rises towards the capacitor's top plate. Assist holds the bottom plate at the input
while the gate is still low, so that the charge which the gate takes cannot pull the
floating bottom plate below ground. Once the gate is up, input ties the bottom plate to the
input and track holds pass_gate there, so that pass and off see no more than the
capacitor's voltage at any input level. When ``sample`` falls, up raises pass_gate, off
discharges the gate into the bottom plate, and ground pulls the bottom plate and with it
the gate to ground. Near the top of the input range off's gate drive is only the supply
less the input, so the switch opens as ground pulls the bottom plate down against input,
and off is drawn wide so that the gate follows the bottom plate. The gate is never pulled to
ground by a device whose source is at ground, so no device carries the boosted gate
against ground.

Sizing
------

``bazshapesizer switch DIR --fin F --fs F`` sizes the sampler of DIR/sizing.json, and
``size`` runs the same sizing before it writes the record. Both read the device tables of
bazshapesizer/tables (Sizing record of the reference converter, section Device tables) and
the boost capacitor's value from ngspice in the model library's tt, ll and hh sections,
the least of the three.

.. list-table::
   :header-rows: 1

   * - part
     - rule
   * - main switch
     - the narrowest width whose slowest time constant, over ss_cold and ss_hot at the least
       supply and over the input range, settles a full-scale differential step within the
       sampling time to a quarter of the loop's in-band noise (the record's loop section).
       The rule is met on the device tables. After extraction it is missed at ss_hot, and
       at ff_hot with S1 closed while sampling, as in the converter (section Results)
   * - boost capacitor
     - the smallest square side whose capacitance is at least nine times what it charges,
       at the corner that charges most: the main, input and track gates, charge's gate,
       the junctions of off, pass and charge on the gate and boost nets, and 3 fF of wiring
       on each of the two nets
   * - helpers
     - drawn at fixed sizes whatever the main switch
   * - linearity
     - predicted, not a rule. Each side holds x - tau(x) dx/dt, with tau the on-resistance
       at the boosted gate drive times the load, and the differential record of 64 samples
       gives HD2, HD3 and SFDR at each tone and corner
   * - stress
     - in a transient of the sized schematic at 1.98 V, at ff and ss and both temperatures,
       with the band-edge tone at -1 dBFS and 1 ns control edges, no device sees more than
       1.98 V between two of its gate, source and drain, and no junction is forward-biased
       by more than 0.3 V. ``switch`` runs it. ``size`` does not, because no size changes
       it (section Stress).

The sampling time is what a period at the given rate leaves after the conversion and
margin of the record's timing, 60 ns at 4 MS/s. ``switch`` refuses a tone at or above half
the rate, a rate that leaves no sampling time, a missing or garbled record, a record whose
bit count differs from its specification's, and a record without the loop's noise, and
writes nothing then. It writes the sampler section only when every rule is met and the
section has changed.

Sampler bench
-------------

The bench, benches/sampler.spice with bazshapesizer/benches/sampler.py as its post script,
is a deck on two extracted nssar_boot cells, one a side, each driving its top plate of the
extracted nssar_core through a 0 V source that measures its current. The core's bit lines
sit at the supply and S1 to S4 are open, so each top plate holds its sample until the next
one starts. A sign-off command bench receives the netlist of one cell only, so the bench
is a deck, which the sign-off gives every cell that it instances.

Each tone's record holds 24 samples. In cycle n of a record the input is the tone at its
own frequency, at a phase that advances by one 24th of a turn from cycle to cycle, and the
phase changes over the first 20 ns of each cycle, with the sample control rising 10 ns
into it. The held samples therefore form a coherent record of one period, while the input
moves as fast as the tone itself around each sampling instant. The three tones are the
loop's, 20.02, 60.06 and 191.89 kHz, at -1 dBFS. The bench reads the differential top
plate 5 ns after the sample control falls, and an ideal switch into 1.34 pF beside the
cells gives the numerical floor of the same record.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - sfdr_db
     - the lowest SFDR of the three tones, against the stretch row sampler_sfdr
   * - hd2_db_TONE, hd3_db_TONE
     - each tone's second and third harmonic, in dBc
   * - floor_db
     - the lowest SFDR of the ideal path, the bench's numerical floor
   * - stress_v
     - the largest voltage between two of the gate, source and drain of any device of
       either cell, over the whole run, against the row sampler_stress in the run at 1.98 V
   * - forward_v
     - the largest forward bias of any junction to its bulk and of the n-wells to the
       substrate, against the row sampler_junctions in the run at 1.98 V
   * - main_ron_ohm, main_ron_level_v
     - the p side's main switch near mid-scale, from its drop and current 5 ns before it
       opens, and the level at which that was read
   * - drive_least_v, drive_level_v, droop_pct
     - the least gate drive of either main switch, its gate less its input 5 ns before it
       opens in any cycle, the input level at which it falls, and its droop from the supply
   * - predicted_hd3_db_TONE
     - the third harmonic that the record's sampler section predicts at the corner

The post script also writes sampler.json into the run's folder: each tone's amplitude,
phase and harmonics with their phases relative to the fundamental, for the sndr bench to
apply to the loop's input, and the stress of every device.

Results
-------

The figures below come from ``signoff sim signoff/nssar.toml sampler`` on the extracted
cells, on the commit that added the gate drive to the bench. The ff corners run at 1.98 V,
tt at 1.8 V and ss at 1.62 V, and each corner runs once more at 1.98 V. The stress_v and
forward_v columns come from the runs at 1.98 V, the others from the runs at each corner's
own supply. Each copy of the deck below is that command's deck at the corner, on the commit
that added the section Input drive, with only what it names changed and with the same
post script.

.. list-table::
   :header-rows: 1

   * - corner
     - HD3 low (dBc)
     - HD3 middle (dBc)
     - HD3 band edge (dBc)
     - sfdr_db
     - floor_db
     - stress_v
     - forward_v
     - droop_pct
   * - tt
     - -118.2
     - -115.3
     - -111.9
     - 110.8
     - 101.2
     - 1.9942
     - 0.2057
     - 16.68
   * - ss_cold
     - -95.9
     - -87.0
     - -77.1
     - 77.1
     - 101.9
     - 1.9998
     - 0.1810
     - 15.27
   * - ss_hot
     - -90.9
     - -92.8
     - -92.4
     - 90.9
     - 102.3
     - 1.9953
     - 0.1894
     - 15.22
   * - ff_cold
     - -114.6
     - -108.0
     - -99.2
     - 99.2
     - 101.7
     - 1.9933
     - 0.2337
     - 19.27
   * - ff_hot
     - -79.8
     - -92.2
     - -94.1
     - 79.8
     - 101.1
     - 1.9915
     - 0.2462
     - 20.03

HD2 lies below -115 dBc at every tone and corner. At tt every harmonic lies below the
bench's numerical floor, so the tt figures bound the distortion and do not measure it.
In the bench the stretch row sampler_sfdr is met, at 77.1 dB at ss_cold against 66 dB, and
sampler_junctions is met, at 0.2462 V at ff_hot against 0.3 V. sampler_stress is not met
(section Stress).

The bench opens S1 and does not see S3's off current. In a copy of its deck with S1 and S2
closed while ``sample`` is high, as in the converter, ff_hot reads 63.5 dB, below the
stretch row (failing), and the other corners move by 3.3 dB or less. S3's pfet_01v8_lvt,
whose gate sits at the supply, conducts from the top plate into plate A, which S1 holds at
ground while sampling, and its current grows steeply with the input. In a DC sweep of S3's
devices at their drawn sizes at ff, 1.98 V and 125 C, the two pfet_01v8_lvt of one side
carry 1.5 uA with the top plate at 1.9 V, against 32 nA in its two nfet_01v8_lvt. The held
sample falls by 1.7 mV to 4.3 mV at inputs above 1.8 V and by 0.3 mV or less below 1.6 V,
so the offset bends the transfer. The design review records this as R42.

The settling rule is met on the device tables and missed after extraction at ss_hot. In a
copy of the deck at ss_hot whose inputs step from -0.95 to +0.95 of full scale while the
switch is open, the differential top plate stands 0.59 mV from the input when ``sample``
falls, where the rule allows 306.5 uV of a full-scale step. Over the last 20 ns of
sampling the error falls with a time constant of about 7.6 ns. With S1 and S2 closed while
sampling it stands 0.66 mV off. The same step leaves 7.9 uV at ss_cold.

The record's prediction at tt is -114.0, -104.5 and -94.4 dBc for the three tones, and the
bench's harmonics lie below it. At ss_cold the band edge reads -77.1 dBc against a
predicted -94.4 dBc, and at ff_hot the low tone -79.8 dBc against -113.7 dBc, so the
prediction does not bound the slow and hot corners.

The bench reads the p side's main switch at 2126 ohm with the input at 0.892 V at tt. The
device table gives 1917 ohm for 0.6 um near that input at the predicted drive of 1.640 V.
In a rerun of the same deck at tt that kept its waveforms, the drive in that cycle reads
1.552 V, for which the table gives 2078 ohm, 2.3 % below the bench.

At the top of the input range the extracted main switch misses the prediction of
``switch`` by more than the 20 % of the row switch_ron_agreement, which waits for the
switches bench. In the same step taken from -1 to +1 of full scale at ss_cold, the p side
settles to 1.62 V through 3231 ohm at a drive of 1.370 V, 30 ns after the switch closes.
``switch`` predicts 2584 ohm there at its drive of 1.473 V, so the switch reads 25.0 %
above the prediction (failing), because the prediction takes the sizing's droop and not
the extracted one. At the bottom of the range the n side reads 1862 ohm against a
predicted 1874 ohm.

The gate drive droops by 14.7 % to 20.0 % after extraction over the ten runs, where the
sizing's estimate is 9.27 % and its rule 10 %. Charge sharing alone, from the extracted
capacitances listed in Layouts, the device tables' gate and junction capacitances and the
167.4 fF of CB at tt, gives 1.580 V at an input of 1.70 V at tt, where the bench reads
1.500 V. The rest is lost through CHARGE in the first half nanosecond of sampling: assist
raises the bottom plate with ``sample`` while the gate is still low, so boost rises above
the supply while CHARGE still conducts. The design review records this as R27.

Input drive
-----------

The input device ties the boost capacitor's bottom plate to the input while sampling, and
as the switch opens ground pulls that plate to ground against the input. The source
therefore carries a pulse at each edge of ``sample``, and its charge depends on the level.
Through 100 ohm at ss_cold the pulse at the opening peaks at 0.23 mA and carries 233 fC at
an input of 1.00 V and 521 fC at 1.32 V, and the pin dips by up to 23 mV while the switch
opens. The bench drives the inputs from ideal sources. Copies of its deck with the source
below at each input read these SFDRs at ss_cold, where 66 dB meets the stretch row.

.. list-table::
   :header-rows: 1

   * - source at each input
     - sfdr_db at ss_cold (dB)
   * - ideal
     - 77.1
   * - 100 ohm
     - 60.3
   * - 100 ohm, 10 pF from the pin to ground
     - 67.1
   * - 100 ohm, 20 pF
     - 70.8
   * - 100 ohm, 50 pF
     - 75.2

With 100 ohm and no capacitor the other corners read 79.5 dB or more.

Stress
------

The rule of 1.98 V is not met. In the transient that ``switch`` runs on the schematic, the
main switch carries the boosted gate against the top plate, which holds the previous
sample when sampling starts. The gate rises to the input plus the capacitor's voltage
within a few hundred picoseconds, while the top plate follows the input through the
switch's time constant, so the gate-source voltage briefly exceeds the capacitor's voltage
by the step between samples. At the band edge and -1 dBFS that step is up to 0.27 V at
1.98 V, and the droop rule holds the capacitor's voltage above 90 % of the supply, so the
two rules cannot both hold. The rail-held inner nodes are pushed about 10 mV past the
rails by the control edges, as the sampler's inverter alone is. The attempts in
design/sampler_stress (``make sampler-stress``) give the figures, and the design review
records the finding as R26.

In the sampler bench the extracted gate droops by 14.7 % or more, so the main switch reads
at most 1.94 V between gate and source at 1.98 V, at ss_hot. There the largest stress is
1.9998 V at ss_cold, between gate and source of ground and between drain and source of
inverter_n. As ``sample`` rises, its edge couples through inverter_p and inverter_n
into ``sample_b`` and lifts it 20 mV above the supply before it falls.

These figures hold with the top plate starting each sample at the previous sample, as in
the bench and in the transient of ``switch``. In the converter the redistribution moves
the top plate off the previous sample, and where it leaves it below, the main switch sees
more. In a copy of the deck at 1.98 V with S1 and S2 closed while sampling, S3 and S4
closed from 80 ns to 200 ns of each cycle and the bit lines held at the supply, the top
plate falls by up to 147 mV and rises by up to 93 mV between samples, and the main switch
reads 1.975 V between gate and source at ss_cold, where the bench reads 1.914 V. No run
has yet switched the bit lines as a conversion does, because the SAR logic is not built.
