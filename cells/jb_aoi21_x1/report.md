# jb_aoi21_x1

jb_aoi21_x1: and-or-invert, Y = NOT((A1 AND A2) OR B). Hand-written, not extracted.
Pull-down: A1 and A2 in series, B beside them. Pull-up: A1 | A2 in parallel, then B.
The mode gate of the reference TSPC divide-by-2/3 (jb_tspc23_ref).

- pins: A1 A2 B Y VDD VSS VBN VNW
- size: 3.360 x 4.620 um (15.52 um2)

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_aoi21_x1 | 0 | PASS | VBN | 0 |

Regenerate with `make report`. Views: `jb_aoi21_x1.cdl` (hand-written), `jb_aoi21_x1.v` (model); GDS in build/, LEF in lib/.
