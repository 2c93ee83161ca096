# Layout core

The pixel, the common-gate amplifier `cg_amp` and the trimmed `load` are drawn by `core.tcl`, one Magic script that paints the kit's layers directly. `make layout` runs it in batch and writes `build/layout/CELL.mag` and `CELL.gds` for each cell, with Magic's own DRC count in `build/layout/magic.log`. `make layout-png` redraws `doc/layout_core.png`.

Device sizes are in the table at the top of the script. A new size is an edit of its numbers there, and every cell is drawn again from it: finger widths, cell widths, the resistor row and the routing channel follow.

## Cells

| Cell | Floorplan | Area (um2) |
|---|---|---|
| pixel | TX and RST share fd in one diffusion column, MCS and RS share their inner node in a second; substrate tie along the bottom; column lines on metal2 and row lines on metal3 through the cell | 16.0 (4 x 4) |
| load | one row of 96 segments, the rhigh and rppd halves of 48 units, with a dummy of the neighbouring kind at each end: the 11 fixed units from the out end, then the trim units towards vlr; cascoded PMOS source, bypass and disconnect switch under the out end, trim switches under the quiet end (165.7 x 29.3 um) | 4850 |
| cg_amp | the six MCG units in one row, MDUM1 and MDUM0 as one more finger on the outer cg_mid and line_s diffusion of the end units, MCAS above the middle of the stack; hold switches beside the stack, then MSS and the eight tail units in one row, the steering switches, MSI and MREP; RSH as five 30 um segments between dummies and the 32 x 32 um hold MIM above | 9746 |
| load_pair | both column loads, their segments interleaved cs, cg, cs, cg in one row between two dummies, and both device sets below (322.2 x 43.7 um) | 14068 |

The pixel abuts into an array at 4 um in both directions. A 3 x 3 array of it passes the kit's KLayout decks.

Every unit of the load, fixed or trimmed, is an rhigh segment of 1.64 x 11.83 um in series with an rppd segment of 0.5 x 11.83 um, 16.6 kohm at tt with 37% of it in the rppd. Every unit has the same temperature coefficient, so the trim steps keep the fixed part's. The rppd share was chosen with the column's `temperature` bench (gain at code 32 from -40 to 105 C at each corner's process and supply). A larger share raises the hot gain at every corner, by about 0.28% for 1.5 points of share, while the hot gain at fast_hot lies 2.24% below the one at slow_cold whatever the share. At 37% the two are centred, -1.12% at fast_hot and +1.12% at slow_cold.

Both kinds have the same length, so every top end can be strapped to its neighbour. Within a chain of n units the n rhigh segments come first and the n rppd segments after them, or the other way round, and each chain starts with the kind that the one before it ended with, so the kind changes once a chain and the row holds 12 groups of one kind. The schematic keeps the same order, which lets LVS merge each chain's segments into one device of each kind. The shunts RP1, RP0 and RPh are drawn as 3, 7 and 15 units and stand in the schematic as one device of each kind of that length; RSH in `cg_amp` is five 30 um segments. The extracted netlist carries the end resistance of every segment (98 ohm for the 1.64 um rhigh and 140 ohm for the 0.5 um rppd, 1.4% of a unit), so the drawn shunts lie up to 1.4% above the schematic's single devices, and RSH 0.3% above the schematic's single RSH.

`load_pair` is compared with `load_pair.spice`, two `load` instances that share every port but out, en and enb. The column does not use it yet.

## Block cells

The load and `cg_amp` share one construction. Their devices stand in one row, each in a cell of its own width with its sources strapped on metal1 below the diffusion, its drains on metal2 across it and its gates on a poly bar above. Every device terminal rises on metal4 from a slot of its own, and every resistor end that leaves the row drops on metal2, into a channel of metal3 tracks between the two. The bulk and gate risers stand between the source and drain risers. Nets whose spans do not overlap share a track. Ports are labelled on their tracks.

A device can also be placed above the channel (MCAS over the MCG stack), with its risers coming down on metal4 to the same tracks. It is moved off the centre of the devices below until none of its risers shares an x with theirs. A device's end dummy is one more finger on its outer diffusion, with its gate contacted apart from the device's gate bar and taken to its own riser.

The held gate `vg` of `cg_amp` is sensitive to any capacitance from `out_cg`, because the 1.5 pF hold is the only thing that keeps it still. The two nets are never given neighbouring tracks where their spans overlap, and the hold switches stand next to the stack to keep both spans short. The extracted coupling is 2.5 fF. With the two on neighbouring tracks it was 24 fF, and the column's trim search at tt ended at code 62 instead of 45.

Segments of the two resistor kinds stand 1 um apart, against 0.48 um for segments of one kind. Top ends of different lengths are not strapped across, and leave the row each through its own drop. A segment under 1 um wide (the load's rppd) drops its bottom end from its middle and its top end from the gap to its right, over a short metal1 jog, and keeps 0.64 um to the next segment to make room for that drop. In `load_pair`, where the two loads alternate, both ends of every segment leave the row.

## Checks

Each cell has a configuration of kind analog (`signoff/pixel.toml`, `signoff/load.toml`, `signoff/cg_amp.toml`, `signoff/load_pair.toml`) with the column's three corners and its rows on the cell alone.

| Cell | Row | Limit | Schematic | Extracted (corner) |
|---|---|---|---|---|
| pixel | follower gain, fd to line_s at 1 kHz into a 20 uA tail | at least 0.70 V/V | 0.753 | 0.753 (fast_hot) |
| load | trim span, code 0 to 63 over code 32 | at least 40% | 44.19% | 44.15% (fast_hot) |
| load | smallest step between neighbouring codes over the mean step | at least 0.5 | 0.885 | 0.915 (fast_hot) |
| load | on-resistance of a shorting switch over the segment it shorts, code 0 | at most 0.1 | 0.040 | 0.040 (fast_hot) |
| cg_amp | input resistance at line_s at 1 kHz, 10x mode, balance closed, 1.6 uA per tail unit | 15 to 20 kohm | 17.52 kohm | 17.47 kohm (tt) |
| load_pair | resistance difference of the two loads at code 32 | within 0.1% | below 1e-8 % | below 1e-8 % |
| load_pair | its sigma over 16 mismatch samples at tt (stretch) | at most 0.5% | not run | 0.24% |

The `cg_amp` bench sets the unit current with an ideal 1.6 uA source, which is its value at tt. The cascode's level shift across RSH follows the bias current, so with a fixed current the stack leaves saturation at fast_hot. That row is therefore checked at tt only.

Since every unit carries the same mix, the trim span is the ratio of 7.875 units to the 17.6 units of code 32 at every corner. `signoff run signoff/load.toml` gives, on the extracted load:

| Corner | Code 0 (kohm) | Code 32 (kohm) | Code 63 (kohm) | Mean step (kohm) | Span | Steps over the mean step | Half step |
|---|---|---|---|---|---|---|---|
| tt | 226.0 | 292.0 | 355.2 | 2.05 (0.70% of code 32) | 44.27% | 0.932 to 1.307 | 0.502 |
| slow_cold | 297.6 | 384.5 | 467.9 | 2.70 (0.70%) | 44.28% | 0.927 to 1.296 | 0.503 |
| fast_hot | 166.2 | 214.6 | 261.0 | 1.50 (0.70%) | 44.15% | 0.915 to 1.395 | 0.503 |

The largest step, where code 31 turns to 32, is 0.92% of code 32 at tt and 0.98% at fast_hot: three shorting switches close there and one opens, which adds twice a switch's resistance to the step. The switches (10 um NMOS beside 20 um PMOS) are 260 ohm at tt, 3% of the half unit of bit 2, and 4% at fast_hot.

The pair's sigma over 16 samples is a project stretch row, printed and not judged. `signoff run signoff/load_pair.toml` gives 0.24% on the extracted pair (0.53% with the previous load of 1 um rhigh units and a fixed rppd fifth). An estimate from the kit's cards (5% of sheet resistance for 1 um2 of rhigh and 1.5% for rppd, read as falling with the square root of area): the 342 um2 of rhigh in a load at code 32, 63% of its resistance, give 0.17%, the 104 um2 of rppd 0.05%, and the difference of two loads 1.4 times their sum in quadrature, near 0.25%. A sigma from 16 samples is itself uncertain by about 18%.

## Column

`signoff/column.toml` simulates the pixel, the load and `cg_amp` from their layouts in `build/layout`, with the wiring capacitance that Magic extracts (4.5 fF, 432 fF and 418 fF; 14 fF of the load's is on `out`). `make column`, `make bench`, `make signoff` and the CI script build the layout first. A bench whose cell has no layout file reports its row as not measured.

The table below was taken with the previous load.

| Bench | Corner | Figure | Schematic | Drawn core |
|---|---|---|---|---|
| noise | tt | input-referred noise (uVrms) | 109.6 | 104.9 |
| noise | tt | trim code, gain at 10 kHz | 45, 10.15 | 48, 9.42 |
| settling | slow_cold | settling time (us) | 2.735 | 2.585 |
| mismatch | tt | pixel gain sigma over 16 samples (%) | 0.114 | not measured, sample 5 stops |
| cm_loop | tt | phase margin (deg) | 70.8 | 70.3 |
| linearity | tt | peak nonlinearity, 0.4 V and 0.6 V swing (%) | 1.23, 0.91 | 1.32, 0.98 |

With all three drawn cells, mismatch sample 5 at tt stops at 16.0 us with a time step too small on `xcolumn.xup_t0.inb`, a level shifter outside the core. Each drawn cell alone gives 16 of 16 samples (0.125% with `cg_amp`, 0.136% with the load, 0.143% with the pixel), and all three gave 0.150% before the two-stage comparator came in.

The drawn core needs three trim codes more than the schematic for a gain of 10, about 2% of gain.

The noise bench pins `vg` through 1 Gohm to its held level for the AC and noise analyses. In that operating point 58 pA leave `vg` on the drawn core (12.7 pA on the schematic), so `vg` sits 58 mV below its held level and the gain at 10 kHz falls to 9.42. With the pin at 1 Mohm for the AC point alone the drawn core gives 10.66 at its code 48 and the schematic 10.49 at code 45, so the low gain at 10 kHz comes from the pin, not from the layout.

## Kit workarounds

Magic writes no EXTBlock (111/0) and no nSD (7/0) over rhigh, and has no layer for the thick-oxide marker (44/0). The script writes those shapes into a small GDS cell of their own (`CELL_marks`), reads it back with `gds readonly true` and places it in the cell, so that Magic copies it into every GDS it writes. The cells are saved by bare name from inside `build/layout`, because a parent that names such a child with a path no longer matches the child's GDS.

The kit's deck takes every contact under an EXTBlock shape that covers an rppd for an rppd contact, and checks it against the rppd's SalBlock (Rppd.c). Each group of segments of one kind therefore gets its own EXTBlock box, and only the rhigh groups get nSD.
