# Layouts

Three cells are drawn. nssar_ns holds the noise-shaping network, nssar_dac holds both binary DACs, and nssar_core joins the two into the capacitor core of the converter.

`make layout` runs `nssar_ns.tcl` in Magic, then `nssar_core.tcl`, which draws nssar_dac and joins it to nssar_ns as drawn. The scripts read the sizes and the DAC placement from `build/layout/sizing.tcl`, which `bazshapesizer record` writes from the sizing record. They draw every device with the kit's generators and write each cell's GDS to `build/layout` with the `.mag` files beside it. A script exits with status 1 when a size cannot be drawn. `check.sh` then runs `check.tcl` in Magic on each cell, which checks the flattened cell against Magic's full DRC rules, and removes the GDS when Magic finds an error.

Magic 8.3.629 segfaults now and then in its DRC of arrays of 3 um MIM units, in the check of rule capm.11. `check.sh` therefore runs Magic again after a crash, three times at most. Only a run that finishes decides, and a crash on every attempt fails the check with status 2.

| file | contents |
| --- | --- |
| `nssar_ns.tcl` | floorplan, routing, shield and ports of nssar_ns |
| `nssar_dac.tcl` | the DAC units, the common-centroid array and its routing |
| `nssar_core.tcl` | nssar_dac joined to nssar_ns, with the clock, vdd and vss routes |
| `check.tcl`, `check.sh` | the DRC check of a flattened cell, run again when Magic crashes |
| `capacitors.tcl` | the MIM unit and the column-pair arrays |
| `draw.tcl` | drawing in um, mirroring, contacts and the transistor cells |

## nssar_ns

The cell holds both sides of the noise-shaping network. The p side is drawn on the left and the n side is its mirror image on the right, drawn by the same code. On each side, cC0 fills the lower part of the half, bC0 sits above it at the outer edge, and the switches form one row above cC0 next to the centre line. The clock buses run across both switch rows and rise to the top edge at the centre. The top edge lies at the top of bC0. Where bC0 has few rows, the edge is raised until the riser from the highest bus holds met3's minimum area.

### Capacitor arrays

Each unit is the generator's `cap_mim_m3_1` of `unit_w` by `unit_l`. Magic counts met4 over met3 as wiring even where the top plate lies between them, so the generator's full top plate contact would put about 1.6 fF per unit on the top plate net. The unit therefore keeps only one via square of top plate contact at its west edge and drops the generator's bottom plate contact.

Units stand in column pairs. A met4 line runs down the gap inside each pair, and each unit reaches it with a short stub from its contact. The lines join in a bar, at the top of cC0 and at the bottom of bC0. The bottom plates join in met3 down each column, across the narrow gap between pairs and in a bar at the other end. cC0 stands in 8 columns and bC0 in 4, each with as many rows as the record's c and b fill, so c must be a multiple of 8 and b of 4. For the reference sizing cC0 is 8 columns by 3 rows and bC0 is 4 by 1.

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

## Sizes

For the reference sizing, `signoff run signoff/nssar.toml` on the commit that added nssar_dac and nssar_core gives these bounding boxes.

| cell | width (um) | height (um) | area (um2) |
| --- | --- | --- | --- |
| nssar_ns | 86.2 | 29.7 | 2558 |
| nssar_dac | 87.6 | 65.3 | 5721 |
| nssar_core | 90.1 | 102.6 | 9243 |
