# Layouts

Five cells are drawn. nssar_ns holds the noise-shaping network, nssar_dac holds both binary DACs, nssar_core joins the two into the capacitor core of the converter, nssar_comp is the comparator, and nssar_boot is the bootstrapped input switch.

`make layout` runs `nssar_ns.tcl` in Magic, then `nssar_core.tcl`, which draws nssar_dac and joins it to nssar_ns as drawn, `nssar_comp.tcl` and `nssar_boot.tcl`. The scripts read the sizes and the DAC placement from `build/layout/sizing.tcl`, which `bazshapesizer record` writes from the sizing record. They draw every device with the kit's generators and write each cell's GDS to `build/layout` with the `.mag` files beside it. A script exits with status 1 when a size cannot be drawn. The sign-off's drc check judges the cells that `make layout` writes.

Magic 8.3.629 segfaults now and then in its DRC of arrays of 3 um MIM units, in the check of rule capm.11. In the crashes seen under gdb, the check of the outer met3 edge of nssar_ns's vss ring searched an area whose top edge was left unset. On the layout of b = 12 and c = 56, the sign-off's Magic run, which reads the GDS of all cells, passed in 20 of 20 runs of `signoff run signoff/nssar.toml --only drc` and in 30 more runs of its script, while a check of nssar_ns loaded from Magic's own cells crashed in 5 of 16 runs. `make g-wiring` still checks each drawn copy of its study with `check.sh`, which runs `check.tcl` on the flattened cell and runs Magic again after a crash, eight times at most. Only a run that finishes decides, and a crash on every attempt fails that check with status 2.

| file | contents |
| --- | --- |
| `nssar_ns.tcl` | floorplan, routing, shield and ports of nssar_ns |
| `nssar_dac.tcl` | the DAC units, the common-centroid array and its routing |
| `nssar_core.tcl` | nssar_dac joined to nssar_ns, with the clock, vdd and vss routes |
| `nssar_comp.tcl` | the comparator, its cross-quad input pair and its guard rings |
| `nssar_boot.tcl` | the bootstrapped switch, its row of transistors, its two routing channels and its capacitor |
| `guard_ring.py` | the project's own check of the comparator's guard rings, in KLayout |
| `check.tcl`, `check.sh` | the DRC check of a flattened cell that `make g-wiring` runs on each drawn copy, run again when Magic crashes |
| `capacitors.tcl` | the MIM unit and the column-pair arrays |
| `draw.tcl` | drawing in um, mirroring, contacts and the transistor cells |

## nssar_ns

The cell holds both sides of the noise-shaping network. The p side is drawn on the left and the n side is its mirror image on the right, drawn by the same code. On each side, cC0 fills the lower part of the half, bC0 sits above it at the outer edge, and the switches form one row above cC0 next to the centre line. The clock buses run across both switch rows and rise to the top edge at the centre. The top edge lies at the top of bC0. Where bC0 has few rows, the edge is raised until the riser from the highest bus holds met3's minimum area.

### Capacitor arrays

Each unit is the generator's `cap_mim_m3_1` of `unit_w` by `unit_l`. Magic counts met4 over met3 as wiring even where the top plate lies between them, so the generator's full top plate contact would put about 1.6 fF per unit on the top plate net. The unit therefore keeps only one via square of top plate contact at its west edge and drops the generator's bottom plate contact.

Units stand in column pairs. A met4 line runs down the gap inside each pair, and each unit reaches it with a short stub from its contact. The lines join in a bar, at the top of cC0 and at the bottom of bC0. The bottom plates join in met3 down each column, across the narrow gap between pairs and in a bar at the other end. cC0 stands in 8 columns and bC0 in 4, each with as many rows as the record's c and b fill, so c must be a multiple of 8 and b of 4. For the reference sizing cC0 is 8 columns by 7 rows and bC0 is 4 by 3.

### Shield

The g net of each side is enclosed by a vss ring on met4, 1 um wide, that lies over the met3 of cC0's bottom plates and is joined to it by via3 along three sides. The ring opens in two places. At the bottom edge the innermost g line leaves as the g port between the ring's ends, over vss met3. At the top the route to S4 leaves between two vss met4 walls, over a vss met3 plane that also surrounds the met3 landing of S4's source contact. No metal lies above cC0's met4, and nothing but the substrate lies under bC0's met3 plate.

The guard rings of the NMOS switches are joined in local interconnect and reach vss through a contact stack into the wall beside the g route. The PMOS guard ring is tied to vdd.

### Ports

| port | layer | place |
| --- | --- | --- |
| `top_p`, `top_n` | met4 | top edge, above each side's S3 |
| `g_p`, `g_n` | met4 | bottom edge, at each side's innermost g line |
| `s1`, `s2`, `s3`, `s3_b`, `s4` | met3 | top edge, at the centre |
| `vdd` | met2 | line across the top of the switch area |
| `vss` | met4 | the shield ring |

### Extraction

`signoff run signoff/nssar.toml --only drc,lvs,pex` checks the cell, and `signoff extract signoff/nssar.toml nssar_ns` writes the extracted netlist to `build/extracted/nssar_ns.spice`. The wiring capacitance of g is the sum of every capacitor in that netlist that touches `g_p`, leaving out the `cap_mim_m3_1` devices. S4's junction on g is carried by the transistor model through its source area and perimeter.

The fault patches `tests/faults/cc0_plate_open.patch` and `tests/faults/bc0_four_times.patch` each make lvs fail on a copy of the project.

## nssar_dac

The cell holds both binary DACs in one array of 2^(N+1) units, 16 columns by 8 rows for N = 6, inside a ring of dummy units. `bazshapesizer.placement` computes the placement from N, and `bazshapesizer record` writes it into `sizing.tcl` as the list `dac_units`.

### Placement

The array splits into four quadrants about its centre. The p side holds the upper right and lower left quadrants and the n side the other two. Each cell of the upper right quadrant names an orbit of four cells, point-symmetric about the centre and mirrored about the vertical axis. An orbit gives two point-symmetric units to one net of each side, so every group of two or more units has its centroid at the array's centre on both sides. The groups take their orbits in a Bayer order, so that each group is spread over its quadrants. The orbit next to the centre holds the four single units, each side's LSB and its spare unit. They are point-symmetric about the centre, with p and n mirrored. For N = 6 the upper right quadrant reads as below, from its top row down, with S for the spare unit on the lower left.

| row from the centre | units, from the centre outward |
| --- | --- |
| 4 | 4 5 4 5 4 5 4 5 |
| 3 | 2 5 3 5 2 5 3 5 |
| 2 | 4 5 4 5 4 5 4 5 |
| 1 | 0 5 3 5 1 5 3 5 |

### Units and spacing

Each unit is the MIM unit of nssar_ns with its met3 plate grown by 0.3 um on the south side, where via2 drops to the unit's bit track. Plates of different nets must keep capm.11's 1.34 um from each other's capm, so every gap between plates is at least 1.14 um. The rows stand 1.84 um apart, and the columns 1.2 um apart. A dummy has the same plates and ties its top plate to its bottom plate with a via3 on that tab. The dummy plates are joined in met3 around the ring and carry vss.

### Routing

The columns stand in pairs with a met4 line in the gap between them, and every unit reaches its pair's line with a short stub from its contact, as in cC0. Each line splits at the array's centre row. The upper half rises through the dummy row to a bar above the array, and the lower half falls to a bar below it. The bars lie over met3 bands of vss, joined to the dummy row. The upper left bar (n) runs down the left side and along a channel below the array to the lower right bar. The upper right bar (p) runs down the right side and along a second channel to the lower left bar. Where each side's drop to its port crosses the other side's channel, it passes under it on met3, so each side has one such crossing.

Each unit's bottom plate drops through via2 to its own met2 track under its column, in a slot given by its row. The tracks run under the units above, under the dummy row and under the vss band, which shields them from the top plate bar, and end in met3 buses above the array, one for each bit and side and one for vdd. No top plate line crosses a track, because the lines run in the gaps between columns and the bars lie over the vss bands.

### Ports

| port | layer | place |
| --- | --- | --- |
| `top_p`, `top_n` | met4 | bottom edge, above the top ports of nssar_ns |
| `bit5_p` to `bit0_p` | met3 | left end of each bus |
| `bit5_n` to `bit0_n` | met3 | right end of each bus |
| `vdd` | met3 | left end of the lowest bus, which the spare units share |
| `vss` | met3 | tab of the lower band at the left side |

## nssar_core

nssar_dac sits above nssar_ns, centred on it, with its top plate ports directly above those of nssar_ns. The top plates run straight down on met4 into S3. The clocks rise on met3 from the top edge of nssar_ns into the channel between the cells and leave to the left on met2, each at its own height, with the lowest clock the leftmost. vdd taps the vdd line of nssar_ns to the right of the clocks, crosses above them and climbs the left side to the DAC's vdd bus. Where the clock lines pass under the top plate drops, a met3 plane of vss lies between them, and the same plane lies under the drop on the n side. vss runs down both sides from the DAC's tabs to the shield ring of nssar_ns and ties the planes.

| port | layer | place |
| --- | --- | --- |
| `top_p`, `top_n` | met4 | drops in the channel |
| `bit5_p` to `bit0_n` | met3 | the DAC's bus ends |
| `g_p`, `g_n` | met4 | bottom edge, the ports of nssar_ns |
| `s1`, `s2`, `s3`, `s3_b`, `s4` | met2 | left edge of the channel |
| `vdd` | met2 | the route up the left side |
| `vss` | met4 | the route down the left side |

## nssar_comp

The cell is the comparator, a StrongARM latch with a PMOS input pair. It evaluates while `clk` is high. An inverter in the cell drives the tail device and the four reset devices, which pull `x_p`, `x_n`, `o_p` and `o_n` to vss while `clk` is low, so that both outputs sit low. `out_p` rises when `g_p` is above `g_n`, `out_n` in the opposite case, and `ready` rises with either output. `nssar_comp.tcl` reads every size from the `comparator_` variables of `sizing.tcl` and draws each transistor with the kit's generators, without their own guard rings.

### Floorplan

The p side lies on the right and the n side on the left. One piece of code draws the p side, and the same code mirrored about the centre line draws the n side. The tail device and the clock inverter are each drawn as two halves of half the record's width, one on each side, and the two halves stand in parallel. The two sides differ only where g and x cross in the input pair, where the latch nodes cross in the channel, and in the ready gate, whose NMOS stand in series.

The PMOS stand in one n-well that fills the lower part of the cell, and the NMOS stand in one row at the top. The input pair lies at the bottom of the well as a cross quad, with an integration capacitor on each side of its upper row. A vdd rail in met1 crosses the well above them. The other PMOS stand in a row above the rail with their gate contacts at the top, and the NMOS row has its gate contacts at the bottom, so that the two rows face each other across a channel. The reset devices alone have their gate contacts at the top.

On each side the devices stand in columns, from the centre line outward the latch, the reset device of x, the reset device of the latch node, the first buffer, the clock inverter half, the output inverter and the ready gate. The two latch halves stand twice the usual spacing apart, which eases the coupling between the two sides' nodes. A PMOS and the NMOS that shares its gate stand in one column, and their gate and drains run straight through the channel in met1. The reset devices have no PMOS in their columns. The tail half stands in the PMOS row between the riser of x and the first buffer.

Every strip that is routed from one end only keeps met1 at that end and li elsewhere, which cuts the coupling between neighbouring strips. A strip routed from both ends keeps met1 over its whole length.

### Channel

The channel holds the two guard rings side by side in li and two tracks, each over the middle of a ring. It is symmetric about its middle, since each ring stands as far from the gate contacts of its own row. The p side owns the lower track and the n side the upper one.

Each latch node joins its drain, its reset drain and its buffer gate in met1 on the lower track, where no other line crosses the channel. It crosses to the other side's latch gate in met2 on its own track, with one via at each end, so that the two nodes see the same lines and the same number of vias. Both reset drains reach down to the lower track. The a node runs in met2 on the other track from the buffer drain to the gates of the output inverter and the ready gate. The risers of the outputs, of ready and of clk leave the channel from the side's own track.

Four met2 tracks cross the cell above the NMOS row, from the bottom `mid`, `clk_b`, `ready` and `clk`. The mid track runs lowest, where it screens the latch nodes from clk_b. The gates of the reset devices, the drains of the clock inverter halves and met3 drops to the gates of the tail halves meet the clk_b track, and met3 drops from the clk track reach the gate lines of the clock inverter halves.

### Input pair

Each side is drawn as two halves of half its fingers each. The lower row holds p on the left and n on the right, and the upper row holds n on the left and p on the right, so that both sides have their centroid at the centre of the quad. A dummy poly line stands at each end of the rows, spans both rows and is tied to the n-tap ring through a poly contact. In each half, counted from its left end, the first strip and every second one after it carry the tail, and the others carry x. In the lower row the tail strips keep met1 at the bottom and the x strips at the top, and in the upper row the other way round, each under its own bus.

The tail strips of each row join in a met2 bus, and the two buses join in met3 over both dummies. Each tail half drops from its drain in met3 onto the upper bus.

The x strips of each half join in their own met2 bus. Each lower half reaches a met3 riser beside the centre line on the far side, which rises to the upper half of its side. `x_p` reaches its riser on a track half a step above the lower buses and `x_n` on one half a step below, both through a stub of the same length, so that the two differ only in the height of that track. The capacitors' gate contacts lie on the upper buses, and their sources and drains meet the side of the n-tap ring in met1. On each side the latch source joins in met2 above the rail a met3 riser, which runs from the upper x bus to the drain of the reset device of x.

The lower row has gate contacts at both ends. Its lower contacts join in a met1 bar that reaches the `g` port, and the poly of its fingers carries `g` to the contacts in the channel between the rows. There the upper row's gate contacts face the lower row's, `g_p` crosses to the upper right half in met1, and `g_n` steps over it in met2 to the upper left half.

### Guard rings

One ring of n-tap, contacted in li along its four sides, closes the n-well around every PMOS. Its left and right sides carry met1 and meet the vdd rail. One ring of p-tap, contacted likewise, surrounds the NMOS row outside the well. Its left, right and top sides carry met1, and the NMOS sources end on the top side. The two rings pass through the channel side by side in li, and every link and track crosses them in metal.

### Ports

| port | layer | place |
| --- | --- | --- |
| `g_p`, `g_n` | met2 | bottom edge, below the middle of each lower half of the input pair |
| `clk` | met3 | top edge, on the centre line |
| `ready` | met3 | top edge, above the ready gate of the p side |
| `out_p`, `out_n` | met3 | top edge, above the left and the right output inverter |
| `vdd` | met1 | left side of the n-tap ring |
| `vss` | met1 | left side of the p-tap ring |

### Extraction

`signoff extract signoff/nssar.toml nssar_comp` writes the extracted netlist to `build/extracted/nssar_comp.spice`. The wiring capacitance of a net is the sum of every capacitor in that netlist that touches it. For the reference sizing at core scale 2, on the commit that resized the comparator, the cell is 19.02 um wide and 15.96 um high, and the wiring is as below. The noise model of `size` keeps the estimates of 5.9 fF on x and 3.1 fF on o from the cell as first drawn, at core scale 1.

| net | p (fF) | n (fF) | between p and n (fF) |
| --- | --- | --- | --- |
| `g` | 6.34 | 6.49 | 1.00 |
| `x` | 8.88 | 8.84 | 1.02 |
| `o` | 3.51 | 3.50 | 0.74 |

The systematic offset is the comparator bench's `trip_uv_100mv`, the input at which the decision flips at a g common mode of 0.1 V with the noise left out, found in steps of 50 uV. In `signoff run signoff/nssar.toml` on the commit that resized the comparator it reads as below.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| trip (uV) | 25 | 25 | 75 | 25 | 75 |

## nssar_boot

The cell is the bootstrapped input switch. While `sample` is high, MAIN conducts from `in` to `top`, and CB holds its gate about one vdd above `in`. While `sample` is low, GROUND and OFF hold CB's bottom plate and MAIN's gate at vss, and CHARGE charges CB to vdd. `nssar_boot.tcl` reads every size from the `sampler_` variables of `sizing.tcl`. It draws each transistor with the kit's generators, without their gate contacts and guard rings, and CB as the MIM unit of `capacitors.tcl`, which has one via square of top plate contact at its west edge and no bottom plate contact.

### Floorplan

All transistors stand in one row with the lower edges of their diffusions level, and CB stands east of the row with its lower edge on the cell's lower edge. From west to east the row holds the n-well of INVP and UP, the NMOS in the order INVN, GROUND, DOWN, ASSIST, INPUT, MAIN, TRACK and OFF, and the n-well of CHARGE and PASS next to CB. The devices on `gate`, `boost` and `bottom` thus stand together at the east end of the row, beside the capacitor. Nothing is drawn under CB, so that no route of `in` or `top` lies under the bottom plate, which falls from `in` to vss at the start of the hold.

The generator puts the gate contacts of short fingers alternately at their two ends. Each transistor instead gets one poly bar across all its fingers above its diffusion, with a contact, li and met1 along it, so that every source and drain can leave downward.

### Wells and taps

| region | devices | tap | net |
| --- | --- | --- | --- |
| west n-well | INVP, UP | n-tap ring | `vdd` |
| substrate | the eight NMOS | p-tap ring | `vss` |
| east n-well | CHARGE, PASS | n-tap ring | `boost` |

Each ring is closed and contacted in li on its four sides. A ring is tied through an mcon wherever a source strip of its own net crosses its lower side.

### Routing

Every source and drain leaves the row downward on met1, and every gate upward, to its net's met2 track in the channel below or above the row. Nets whose spans do not overlap share a track row, so the reference sizing needs five rows below the row and two above it. `gate`, `pass_gate` and `sample_b` appear in both channels and cross the row on met3, at their gate nearest to their sources and drains.

The `bottom` track ends in a via2 on a met3 tab of CB's bottom plate. `boost` climbs to met4 on PASS's boost strip and runs on met4 to the top plate contact. Magic counts every met3 of the row as unrelated to the top plate, so CB stands far enough east to keep the 1.34 um of rule capm.11 from it.

### Ports

| port | layer | place |
| --- | --- | --- |
| `in` | met3 | bottom edge, below INPUT's drain |
| `top` | met3 | bottom edge, below the middle of MAIN |
| `sample` | met2 | west edge, on its track above the row |
| `vdd` | met2 | west edge, on its track below the row |
| `vss` | met2 | west edge, on its track below the row |

### Sizes

The script draws fingers from the kit's least width, 0.42 um, to 20 um, 1 to 8 fingers, lengths from the kit's least to 2 um, and a CB of 2 um to 30 um a side. A size outside these, a transistor of the other polarity or of no generator, and a missing or unreadable size stop it with status 1 and a message that names the value. `tests/test_boot_layout.py` draws the sizes at each limit and fails those just past it.

For the reference sizing, with a main switch of 0.6 um and a CB of 9 um, the cell is 25.23 um wide and 9.40 um high, 237.12 um2, as the sign-off reported it on the commit that added the sampler's gate drive to its bench. A main switch taller than the capacitor raises the row. On the commit that added the cell, a main switch of 20 um in one finger made the cell 25.55 um high, and the sign-off's drc and lvs passed on main switches of 1 um to 20 um in 1 to 4 fingers, wherever a finger is at least 0.42 um wide, with a CB of 10 um, and on five main switches with each CB of 6, 8, 14 and 20 um.

### Extraction

`signoff extract signoff/nssar.toml nssar_boot` writes the extracted netlist to `build/extracted/nssar_boot.spice`. The wiring capacitance of a net is the sum of every capacitor in that netlist that touches it. For the reference sizing, on the commit that added the sampler's gate drive to its bench, it reads as below.

| net | wiring (fF) | to `boost` | to `bottom` | to `pass_gate` | to `vss` | to `vdd` |
| --- | --- | --- | --- | --- | --- | --- |
| `gate` | 6.72 | 1.61 | 1.45 | 1.05 | 1.92 | 0.40 |
| `boost` | 6.00 | | 0.45 | 0.40 | 3.07 | 0.45 |
| `bottom` | 9.91 | 0.45 | | 2.23 | 4.18 | 0.27 |

The rest, 0.3 fF or less on each net, lies to `in`, `top`, `sample` and `sample_b`. The capacitance from `boost` to `vss` includes the east n-well, which Magic extracts at 120 aF/um2. `gate` and `boost` are joined through PASS while the switch conducts, so the capacitance between them takes no charge from CB, and the capacitance to `bottom` sits beside CB. Before layout the sizing assumes 6 fF of wiring on the two nets together. In this extraction 7.6 fF of it lies to nets other than the two and `bottom`.

## Guard ring check

`guard_ring.py` is the project's own check of the comparator's guard rings, in KLayout. It reads a cell from a GDS file, flattens it, and judges two rings.

- The n-well ring. Every PMOS lies in one n-well region. A closed loop of n-tap (tap 65/44 under nsdm 93/44) in that n-well (64/20) has every PMOS inside its hole.
- The substrate ring. No NMOS lies in the n-well. A closed loop of p-tap (tap 65/44 under psdm 94/20) outside the n-well has every NMOS inside its hole.

A transistor is poly (66/20) over diff (65/20), a PMOS under psdm and an NMOS under nsdm. Each ring's tap loop must also lie under a closed loop of li (67/20) that carries licon (66/44) contacts on each of its four sides. A side is the strip of the loop between the bounding box of the loop and that of its hole, so a contact in a corner counts for no side. The n-well ring must be connected to the net labelled `vdd`, and the substrate ring to the net labelled `vss`. A ring whose net carries the other supply's label as well is broken too.

A gap of one database unit opens a loop. So do two pieces of tap that meet only at a corner. Where several loops surround all the devices, as with a double ring, one good loop is enough.

### Connectivity

The nets come from KLayout's netlist extraction (`LayoutToNetlist`) on the flattened cell. Licon joins n-tap, p-tap, the source and drain of each implant (diff less poly) and poly to li. Then mcon (67/44) joins li to met1 (68/20), via (68/44) joins met2 (69/20), and so on through via2, met3, via3, met4 and via4 to met5 (72/20). Each conductor is taken one database unit inside its drawn edges, and each via as drawn. So a via joins a layer only where the two overlap, and two shapes of one layer that meet only at a corner stay apart. The n-well and the substrate join nothing, so a ring tied only through the well is not tied.

The labels are the texts of the cell itself, not of its subcells, on datatype 5 or 16 of li and met1 to met5. For a port, Magic's sky130A style writes the text on datatype 5 (for example met1 68/5) and a pin box on 16. KLayout and OpenROAD write the text on 16.

### Running

    klayout -b -r layout/guard_ring.py -rd gds=build/layout/nssar_comp.gds -rd cell=nssar_comp

The check prints one line for each ring, `nwell_ring:` or `substrate_ring:`, then `pass` or `broken` and the reason. The last line is `guard_ring_breaks = K`, the number of the two rings that are missing or broken. It then exits with status 0, whatever K is.

It exits with status 2 and prints only `guard_ring: cannot decide:` and the reason when the file is missing, is not GDS or is cut short. It does the same when the cell is absent or uses cells that the file does not define, when the cell holds no PMOS or no NMOS, or a transistor under neither implant, when the `vdd` or `vss` label is missing or lies on no metal, and on any exception. It prints no verdict before it has read the whole layout and judged both rings. It needs no environment variable and no KLayout configuration.

`benches/guard_ring.py` is the sign-off's bench `guard_ring`. It runs the check on `build/layout/nssar_comp.gds` and prints `breaks = K`, which the spec row `guard_ring` holds at 0. It fails when KLayout is missing, the check cannot decide, or the check's report is incomplete or holds a line it cannot read. Under signoff it also fails unless `$SIGNOFF_NETLIST` holds the subcircuit `nssar_comp`. `tests/test_guard_ring.py` draws its cases at run time with `tests/cases/guard_ring_cases.py`.

The sides of a loop are four bounding-box strips, so a ring of more than four sides, such as one with a notch, is judged on those strips alone. The test of that case is marked as an expected failure.

## Sizes

For the reference sizing, `signoff run signoff/nssar.toml` on the commit that resized the core to b = 12 and c = 56 gives these bounding boxes.

| cell | width (um) | height (um) | area (um2) |
| --- | --- | --- | --- |
| nssar_ns | 86.2 | 46.5 | 4005 |
| nssar_dac | 87.6 | 65.3 | 5721 |
| nssar_core | 90.1 | 119.4 | 10755 |
| nssar_comp | 19.0 | 16.0 | 304 |
