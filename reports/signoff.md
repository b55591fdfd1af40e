# Sign-off of the row cells

Kit DRC: run_drc.py --no_density, full deck (extra rules on). Kit LVS: run_lvs.py --run_mode=deep, strict ports.
Each cell in its wrapper row (endcap, tap, cell, tap, endcap; device-free cells beside an inverter);
the array places every cell beside every other in R0/MX rows, half mirrored (MY).

| cell           | DRC errors | LVS   | NMOS body  | rules violated
|----------------|------------|-------|------------|----------------
| jb_inv_x1      |          0 | PASS  | VBN        | 
| jb_inv_x2      |          0 | PASS  | VBN        | 
| jb_inv_x4      |          0 | PASS  | VBN        | 
| jb_buf_x2      |          0 | PASS  | VBN        | 
| jb_buf_x8      |          0 | PASS  | VBN        | 
| jb_tiehi       |          0 | PASS  | VBN        | 
| jb_tielo       |          0 | PASS  | VBN        | 
| jb_tap         |          0 | PASS  | VBN        | 
| jb_fill_x1     |          0 | PASS  | VBN        | 
| jb_fill_x2     |          0 | PASS  | VBN        | 
| jb_fill_x4     |          0 | PASS  | VBN        | 
| jb_endcap      |          0 | PASS  | VBN        | 
| (array)        |          0 |       |            | 

sign-off: 12 cells + array, 0 DRC errors, 12/12 LVS pass, 42 s

## Area beside the kit's cells

Our row is 4.62 um (11 tracks) against the kit's 3.78 um: the isolated p-well (nBuLay 1.24 um around the NMOS, the ring strip) costs 22 % height before any width.

| jetbias cell | size um | area um2 | kit cell | size um | area um2 | ratio |
|---|---|---|---|---|---|---|
| jb_inv_x1 | 1.44 x 4.62 | 6.65 | sg13g2_inv_1 | 1.44 x 3.78 | 5.44 | 1.22 |
| jb_inv_x2 | 2.40 x 4.62 | 11.09 | sg13g2_inv_2 | 1.92 x 3.78 | 7.26 | 1.53 |
| jb_inv_x4 | 3.84 x 4.62 | 17.74 | sg13g2_inv_4 | 2.88 x 3.78 | 10.89 | 1.63 |
| jb_buf_x2 | 2.88 x 4.62 | 13.31 | sg13g2_buf_2 | 2.40 x 3.78 | 9.07 | 1.47 |
| jb_buf_x8 | 7.68 x 4.62 | 35.48 | sg13g2_buf_8 | 6.24 x 3.78 | 23.59 | 1.50 |
| jb_tiehi | 1.44 x 4.62 | 6.65 | sg13g2_tiehi | 1.92 x 3.78 | 7.26 | 0.92 |
| jb_tielo | 1.44 x 4.62 | 6.65 | sg13g2_tielo | 1.92 x 3.78 | 7.26 | 0.92 |
| jb_fill_x1 | 0.48 x 4.62 | 2.22 | sg13g2_fill_1 | 0.48 x 3.78 | 1.81 | 1.22 |
| jb_fill_x2 | 0.96 x 4.62 | 4.44 | sg13g2_fill_2 | 0.96 x 3.78 | 3.63 | 1.22 |
| jb_fill_x4 | 1.92 x 4.62 | 8.87 | sg13g2_fill_4 | 1.92 x 3.78 | 7.26 | 1.22 |
| jb_tap | 0.96 x 4.62 | 4.44 | (none: the kit has no tap or endcap) | | | |
| jb_endcap | 1.44 x 4.62 | 6.65 | (none: the kit has no tap or endcap) | | | |

## Generator solve times (make bench)

```
cell           cpsat ms      z3 ms   width um       same
(template)         18.5       32.1
jb_inv_x1          32.5       26.4       1.44      width
jb_inv_x2          32.7       24.9       2.40      width
jb_inv_x4          35.9       31.3       3.84      width
jb_buf_x2          36.8       28.3       2.88      width
jb_buf_x8         140.1      130.3       7.68      width
jb_tiehi           32.9       26.2       1.44      width
jb_tielo           32.5       26.9       1.44      width
jb_tap              0.0        0.0       0.96      width
jb_endcap           0.0        0.0       1.44      width
jb_fill_x1          0.0        0.0       0.48      width
jb_fill_x2          0.0        0.0       0.96      width
jb_fill_x4          0.0        0.0       1.92      width
solve total       361.9      326.5
all cells, both back ends, solve + GDS + LEF: 0.69 s wall
```
