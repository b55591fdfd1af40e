# The jetbias row template

![two abutted rows: endcap, tap, inv_x1, buf_x2, tiehi, fill_x1, inv_x2, tap, endcap; R0 below, MX above](row.png)

All numbers below are printed by `target/release/jetbias dims`; they are **solved** from the
kit's rule values (`sg13g2_tech_default.json`) and the choices in `template.txt`, never typed in.
A rule forced to an impossible value makes that solve `unsat` and names the rules in conflict.

| item | value | from |
|---|---|---|
| row height | 4.62 um = 11 Metal1 tracks of 0.42 | `row_tracks` (template), Metal1 PITCH (kit tech LEF) |
| site | JbSite 0.48 x 4.62, SYMMETRY Y | CoreSite width (kit LEF) |
| VSS / VDD | Metal1 rails 0.30 wide centred on the row edges | `rail_width` (not wide metal for M1.e) |
| NWell ring strip | centred on the VSS edge, +-0.425 um | NW.a, nmosi.d; widened by the solver to lower the NMOS |
| nBuLay | whole cell, from -0.425 to H+0.425 (under ring, hole and PMOS well) | nmosi.b |
| NMOS Activ | 0.815 .. up to 1.615 (bottom-aligned) | nmosi.b (1.24 from nBuLay edge), nmosi.c |
| channel tracks | 1.835, 2.225, 2.615 (Metal1, in-cell routing, poly contacts) | Cnt.e, Gat.d, M1.b, M1.c1 |
| NWell / pSD edge | 2.005 (one edge for both) | nmosi.c, pSD.j, NW.c, pSD.i |
| PMOS Activ | up to 2.915 .. 4.165 (top-aligned) | pSD.i, pSD.b at the VDD edge |
| pSD top | H - 0.155 (never meets a mirrored row's pSD at a corner) | pSD.b |
| VBN Metal2 stripe | centre 0.475, 0.20 wide | V1.c1, M1.b (Via1 landing clear of VSS) |
| VNW Metal2 stripe | centre 4.145, 0.20 wide | same, below VDD |
| column step | 0.34 um gate-to-contact (0.405 in cells with Metal2 wires); edge to first column 0.33 | Cnt.f, M1.b (poly pad beside a strap), V1.c1, pSD.c |
| endcap | 1.44 um (3 sites) | nmosi.b from the endcap's outer edge |

## Side boundary (abutment by construction)

Apart from the shapes that run through a row (rails, bias stripes, NWell, nBuLay, the PMOS pSD
band), a cell keeps each layer's shapes at least this far from its left and right edges, so that
any two cells abut cleanly without knowing each other. Each distance is half the layer's
same-layer spacing rule, rounded up to the 5 nm grid, read from the kit's rule values at run time
(`klayout/abutment.py side_distances`):

| layer | side distance | from |
|---|---|---|
| Activ (N+, and the tap's P+ in the p-well) | 0.105 um | Act.b / 2 |
| P+ Activ (PMOS row) | 0.180 um | pSD.c: the tap ends the pSD band at its edge, so the cell's own band must enclose its P+ Activ |
| GatPoly | 0.090 um | Gat.b / 2 |
| Cont | 0.090 um | Cnt.b / 2 (Activ and GatPoly enclosure keep it further in) |
| Metal1 | 0.090 um | M1.b / 2 (shapes wider than 0.3 um keep further: M1.e) |
| Via1 | 0.110 um | V1.b / 2 |
| Metal2 | 0.105 um | M2.b / 2 |
| pSD (a ptap in the p-well) | 0.155 um | pSD.b / 2 |

`klayout/abutment.py` checks it with the kit's DRC: each row cell in four short rows beside two
synthetic neighbours drawn on a fill cell, with shapes exactly at these distances (one with
Activ in both rows, Metal1, Via1, Metal2 and channel GatPoly on one edge and full-height GatPoly,
Metal1 and Metal2 on the other; one tap-like, with a ptap and an ntap and no pSD band), beside
itself and its mirror, rows alternately R0 and MX. A shape one grid step nearer than the table
is caught (`tests/test_abutment.py`); the cost is four rows per cell, where the all-pairs array
(`make abut-array`) grows with the square of the cell count. `make abut-compare` plants the same
faults in both and writes `reports/abutment.md`.

## Isolation

Each row's p-well is a hole in one NWell polygon: the ring strip under VSS (shared by the
mirrored row below), the PMOS well above, and the endcaps' vertical strips at both row ends.
nBuLay covers the whole row, so the kit's LVS derives the hole as `iso_pwell` and every NMOS
body is its own net, tied to **VBN** only through the tap cell's ptap. The PMOS well, the ring and
nBuLay are **VNW**, tied through the tap cell's ntap. Removing nBuLay, or cutting the ring, joins
the NMOS body to the substrate: the planted faults (`tests/test_faults.py`, `make faults`) show LVS failing (`SUB|VBN`) and DRC flagging NW.b.

## Tap policy

- Logic and fill cells are tapless; they carry the rails, both bias stripes and all wells by abutment.
- `jb_tap` (2 sites): ptap (VBN) in the isolated p-well, ntap (VNW) in the NWell, each with a
  Via1 up to its stripe. Place one at most every `tap_pitch` = 20 um (LU.b asks every N+ Activ to
  be within 20 um of a pSD tie; the layout rules recommend one p-well contact per 50 um^2 of
  isolated p-well, about 22 um of our row). Rows also start and end with a tap.
- `jb_endcap` closes the ring at each row end (the right end uses it mirrored, MY).
- The p-substrate below nBuLay needs a tie at block level (the sign-off wrapper has one, labelled
  SUB); no row cell ties the substrate.
- Bias stripes are LEF pins: `USE GROUND`/`POWER` with `SHAPE ABUTMENT` on logic cells and
  `USE SIGNAL` on the tap (OpenROAD refuses signal nets on power pins, DRT-0307).

## How a cell is solved

1. The cross-section above (one model over the kit's rule values).
2. Placement: devices grouped into gate columns (an NMOS and a PMOS on one gate; single-row
   devices on the same gate net may share a column), ordered and flipped for the most shared
   diffusion and the shortest net spans.
3. Channel routing: every net on one Metal1 track; stubs from the diffusions; gates of one net
   side by side joined by a poly bar; gate-only pins get a tall or wide pad (M1.d).
4. If a couple of placements do not route, one model places and routes together (virtual
   columns, series stacks kept abutted, nets allowed onto Metal2 wires with Via1 at a wider
   column step, 0.405 um from V1.a, V1.c1, M1.b). An impossible cell is reported `unsat`.

## Limits of this template (known)

- Uniform gate pitch of 0.68 um (the column step) keeps a poly-contact pad and a neighbouring
  drain strap apart on Metal1; it costs width against the kit (our INV X2 is 5 sites).
- Three channel tracks; a cell that needs more is reported `unsat` by the router (`channel_tracks`).
  Known: the latch-based cells (jb_tspc_lh/ll, jb_dff_neg, jb_mobius_div2, jb_imp_latch) with
  two or more clocked fingers (`nfck=2`) do not route; widen devices instead.
- Pins stay reachable by a block router: a pin net routed on Metal2 inside the cell is offered on
  Metal2 alone (its Metal1 goes into the LEF obstruction, with every Via1 cut), other nets' Metal2 is
  kept off one terminal column of every Metal1 pin, and at the tight column step a tall gate pad keeps
  one neighbouring column free of Metal1 for the access via's enclosure. jb_imp_latch cannot have the
  Metal2 keep-out in three tracks (a warning says so); its clocked pull-up is split in two so that no
  routed p1 net crowds pin A, and OpenROAD reaches every pin (`tests/test_block.py` routes a block of
  every cell).
- Pin access by construction (`jb_gen::layout::pin_access`): a block router reaches a Metal1 pin with
  a Via1 whose Metal2 pad it lengthens to the minimum area (Mn_d at width Mn_a: 0.72 um) along
  Metal2, up or down as it pleases. A signal pin's LEF port keeps only the Metal1 where such a via,
  centred anywhere, clears every other net's Metal2 by Mn_b with the patch drawn either way; the rest
  of the pin's Metal1 goes into the obstruction. Between the stripes that band is 1.36-3.26 um. A port
  piece counts when it is a Metal1 wire wide (M1_a) and as long as the via's Metal1 pad (V1_a + 2
  V1_c1). Pins with no such piece keep their whole Metal1 as the port and are listed in the library's
  `pin_access.txt` (today jb_imp_latch A and jb_prescaler23 CK, crowded by in-cell Metal2: unmet row
  `pin_access_missing`). Cost in area: none (only the LEF changes). Before it, a Via1 low on
  jb_aoi21_x1's output drew its patch toward the VBN stripe and the block at density 0.35/0.40 kept one
  Metal2 violation.
- Single-finger widths up to 0.80 um (NMOS) and 1.25 um (PMOS); wider devices use fingers.
