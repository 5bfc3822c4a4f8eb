# nssar_ns layout

## Design

The cell holds both sides of the noise-shaping network. The p side is drawn on the left and the n side is its mirror image on the right, drawn by the same code. On each side, cC0 fills the lower part of the half, bC0 sits above it at the outer edge, and the switches form one row above cC0 next to the centre line. The clock buses run across both switch rows and rise to the top edge at the centre. The top edge lies at the top of bC0. Where bC0 has few rows, the edge is raised until the riser from the highest bus holds met3's minimum area.

`make layout` runs `nssar_ns.tcl` in Magic. The script reads the sizes from `build/layout/sizing.tcl`, draws every device with the kit's generators, and writes `build/layout/nssar_ns.gds` with the cells' `.mag` files beside it. It exits with status 1 when a size cannot be drawn. `check.sh` then runs `check.tcl` in Magic, which checks the flattened cell against Magic's full DRC rules, and removes the GDS when Magic finds an error.

Magic 8.3.629 segfaults now and then in its DRC of this cell with 3 um units, in the check of rule capm.11. `check.sh` therefore runs Magic again after a crash, three times at most. Only a run that finishes decides, and a crash on every attempt fails the check with status 2.

| file | contents |
| --- | --- |
| `nssar_ns.tcl` | floorplan, routing, shield and ports |
| `check.tcl`, `check.sh` | the DRC check of the flattened cell, run again when Magic crashes |
| `capacitors.tcl` | the MIM unit and the column-pair arrays |
| `draw.tcl` | drawing in um, mirroring, contacts and the transistor cells |

## Capacitor arrays

Each unit is the generator's `cap_mim_m3_1` of `unit_w` by `unit_l`. Magic counts met4 over met3 as wiring even where the top plate lies between them, so the generator's full top plate contact would put about 1.6 fF per unit on the top plate net. The unit therefore keeps only one via square of top plate contact at its west edge and drops the generator's bottom plate contact.

Units stand in column pairs. A met4 line runs down the gap inside each pair, and each unit reaches it with a short stub from its contact. The lines join in a bar, at the top of cC0 and at the bottom of bC0. The bottom plates join in met3 down each column, across the narrow gap between pairs and in a bar at the other end. cC0 stands in 8 columns and bC0 in 4, each with as many rows as the record's c and b fill, so c must be a multiple of 8 and b of 4. For the reference sizing cC0 is 8 columns by 6 rows and bC0 is 4 by 2.

## Shield

The g net of each side is enclosed by a vss ring on met4, 1 um wide, that lies over the met3 of cC0's bottom plates and is joined to it by via3 along three sides. The ring opens in two places. At the bottom edge the innermost g line leaves as the g port between the ring's ends, over vss met3. At the top the route to S4 leaves between two vss met4 walls, over a vss met3 plane that also surrounds the met3 landing of S4's source contact. No metal lies above cC0's met4, and nothing but the substrate lies under bC0's met3 plate.

The guard rings of the NMOS switches are joined in local interconnect and reach vss through a contact stack into the wall beside the g route. The PMOS guard ring is tied to vdd.

## Ports

| port | layer | place |
| --- | --- | --- |
| `top_p`, `top_n` | met4 | top edge, above each side's S3 |
| `g_p`, `g_n` | met4 | bottom edge, at each side's innermost g line |
| `s1`, `s2`, `s3`, `s3_b`, `s4` | met3 | top edge, at the centre |
| `vdd` | met2 | line across the top of the switch area |
| `vss` | met4 | the shield ring |

## Checks

`signoff run signoff/nssar.toml --only drc,lvs,pex` checks the cell, and `signoff extract signoff/nssar.toml nssar_ns` writes the extracted netlist to `build/extracted/nssar_ns.spice`. The wiring capacitance of g is the sum of every capacitor in that netlist that touches `g_p`, leaving out the `cap_mim_m3_1` devices. S4's junction on g is carried by the transistor model through its source area and perimeter.

The fault patches `tests/faults/cc0_plate_open.patch` and `tests/faults/bc0_four_times.patch` each make lvs fail on a copy of the project.
