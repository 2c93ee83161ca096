# Layout core

The pixel, the common-gate amplifier `cg_amp` and the trimmed `load` are drawn by `core.tcl`, one Magic script that paints the kit's layers directly. `make layout` runs it in batch and writes `build/layout/CELL.mag` and `CELL.gds` for each cell, with Magic's own DRC count in `build/layout/magic.log`. `make layout-png` redraws `doc/layout_core.png`.

Device sizes are in the table at the top of the script. A new size is an edit of its numbers there, and every cell is drawn again from it: finger widths, cell widths, the resistor row and the routing channel follow.

## Cells

| Cell | Floorplan | Area (um2) |
|---|---|---|
| pixel | TX and RST share fd in one diffusion column, MCS and RS share their inner node in a second; substrate tie along the bottom; column lines on metal2 and row lines on metal3 through the cell | 16.0 (4 x 4) |
| load | 50 rhigh units and a dummy at each end in one row, out at the left; trim switches under the quiet (vlr) end, cascoded PMOS source and bypass under the out end | 2339 |
| cg_amp | the 8 MCG units as one strip of fingers between two dummies; tail, balance, hold and common-mode devices beside it; rdeg as 40 segments with dummies and the 32 x 32 um hold MIM above | 5411 |
| load_pair | both column loads, their units interleaved cs, cg, cs, cg in one row between two dummies, and both device sets below | 7888 |

The pixel abuts into an array at 4 um in both directions. A 3 x 3 array of it passes the kit's KLayout decks.

`load_pair` is compared with `load_pair.spice`, two `load` instances that share every port but out, en and enb. The column does not use it yet.

## Block cells

The load and `cg_amp` share one construction. Their devices stand in one row, each in a cell of its own width with its sources strapped on metal1 below the diffusion, its drains on metal2 across it and its gates on a poly bar above. Every device terminal rises on metal4 from a slot of its own, and every resistor end that leaves the row drops on metal2, into a channel of metal3 tracks between the two. Nets whose spans do not overlap share a track. Ports are labelled on their tracks.

## Checks

Each cell has a configuration of kind analog (`signoff/pixel.toml`, `signoff/load.toml`, `signoff/cg_amp.toml`, `signoff/load_pair.toml`) with the column's three corners and one row on the cell alone.

| Cell | Row | Limit | Worst (corner) |
|---|---|---|---|
| pixel | follower gain, fd to line_s at 1 kHz into a 20 uA tail | at least 0.70 V/V | 0.753 (fast_hot) |
| load | trim span, code 0 to 63 over code 32 | at least 38% | 39.0% (fast_hot) |
| cg_amp | input resistance at line_s, 10x mode, balance closed | at most 2.5 kohm | 2.06 kohm (fast_hot) |
| load_pair | resistance difference of the two loads at code 32 | within 0.1% | below 1e-9 % |
| load_pair | its sigma over 16 mismatch samples at tt (stretch) | at most 0.5% | 0.63%, missed |

## Kit workarounds

Magic writes no EXTBlock (111/0) and no nSD (7/0) over rhigh, and has no layer for the thick-oxide marker (44/0). The script writes those shapes into a small GDS cell of their own (`CELL_marks`), reads it back with `gds readonly true` and places it in the cell, so that Magic copies it into every GDS it writes. The cells are saved by bare name from inside `build/layout`, because a parent that names such a child with a path no longer matches the child's GDS.
