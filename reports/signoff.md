# Sign-off of every cell

Kit DRC: run_drc.py --no_density, full deck (extra rules on). Kit LVS: run_lvs.py --run_mode=deep, strict ports.
Each cell in its wrapper row (endcap, tap, cell, tap, endcap; device-free cells beside an inverter);
the array places every cell beside every other in R0/MX rows, half mirrored (MY).

| cell               | DRC errors | LVS   | NMOS body  | rules violated
|--------------------|------------|-------|------------|----------------
| jb_inv_x1          |          0 | PASS  | VBN        | 
| jb_inv_x2          |          0 | PASS  | VBN        | 
| jb_inv_x4          |          0 | PASS  | VBN        | 
| jb_buf_x2          |          0 | PASS  | VBN        | 
| jb_buf_x8          |          0 | PASS  | VBN        | 
| jb_tiehi           |          0 | PASS  | VBN        | 
| jb_tielo           |          0 | PASS  | VBN        | 
| jb_tap             |          0 | PASS  | VBN        | 
| jb_fill_x1         |          0 | PASS  | VBN        | 
| jb_fill_x2         |          0 | PASS  | VBN        | 
| jb_fill_x4         |          0 | PASS  | VBN        | 
| jb_etspc_n         |          0 | PASS  | VBN        | 
| jb_etspc_p         |          0 | PASS  | VBN        | 
| jb_tspc_lh         |          0 | PASS  | VBN        | 
| jb_tspc_ll         |          0 | PASS  | VBN        | 
| jb_dff_neg         |          0 | PASS  | VBN        | 
| jb_mobius_div2     |          0 | PASS  | VBN        | 
| jb_imp_latch       |          0 | PASS  | VBN        | 
| jb_endcap          |          0 | PASS  | VBN        | 
| jb_etspc_n__p1     |          0 | PASS  | VBN        | 
| jb_etspc_n__p2     |          0 | PASS  | VBN        | 
| jb_etspc_p__p1     |          0 | PASS  | VBN        | 
| jb_etspc_p__p2     |          0 | PASS  | VBN        | 
| jb_tspc_lh__p1     |          0 | PASS  | VBN        | 
| jb_tspc_lh__p2     |          0 | PASS  | VBN        | 
| jb_tspc_ll__p1     |          0 | PASS  | VBN        | 
| jb_tspc_ll__p2     |          0 | PASS  | VBN        | 
| jb_dff_neg__p1     |          0 | PASS  | VBN        | 
| jb_dff_neg__p2     |          0 | PASS  | VBN        | 
| jb_mobius_div2__p1 |          0 | PASS  | VBN        | 
| jb_mobius_div2__p2 |          0 | PASS  | VBN        | 
| jb_imp_latch__p1   |          0 | PASS  | VBN        | 
| jb_imp_latch__p2   |          0 | PASS  | VBN        | 
| (array)            |          0 |       |            | 

sign-off: 33 cells + array, 0 DRC errors, 33/33 LVS pass, 163 s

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
| jb_tap | 0.96 x 4.62 | 4.44 | (no kit counterpart) | | | |
| jb_endcap | 1.44 x 4.62 | 6.65 | (no kit counterpart) | | | |
| jb_tspc_lh | 3.84 x 4.62 | 17.74 | sg13g2_dlhq_1 | 8.16 x 3.78 | 30.84 | 0.58 |
| jb_tspc_ll | 3.84 x 4.62 | 17.74 | sg13g2_dllrq_1 | 7.68 x 3.78 | 29.03 | 0.61 |
| jb_dff_neg | 6.72 x 4.62 | 31.05 | sg13g2_dfrbpq_1 | 12.96 x 3.78 | 48.99 | 0.63 |
| jb_mobius_div2 | 6.72 x 4.62 | 31.05 | sg13g2_dfrbpq_1 | 12.96 x 3.78 | 48.99 | 0.63 |
| jb_etspc_n | 2.40 x 4.62 | 11.09 | (no kit counterpart) | | | |
| jb_etspc_p | 2.40 x 4.62 | 11.09 | (no kit counterpart) | | | |
| jb_imp_latch | 7.20 x 4.62 | 33.26 | (no kit counterpart) | | | |

## Generator solve times (make bench)

```
cell           cpsat ms      z3 ms   width um       same
(template)         47.3       66.0
jb_inv_x1          49.7       43.9       1.44      width
jb_inv_x2          48.6       38.1       2.40      width
jb_inv_x4          58.7       63.2       3.84      width
jb_buf_x2          53.5       45.0       2.88      width
jb_buf_x8         136.7      847.1       7.68      width
jb_tiehi           56.8       40.9       1.44      width
jb_tielo           51.4       36.5       1.44      width
jb_etspc_n         47.5       40.0       2.40      width
jb_etspc_p         56.1       45.1       2.40      width
jb_tspc_lh         69.2       89.1       3.84      width
jb_tspc_ll         68.1       76.1       3.84      width
jb_dff_neg       1272.5    17072.0       6.72      width
jb_mobius_div2     1184.0    23686.1       6.72      width
jb_imp_latch     1739.0    30178.9       7.20      width
jb_tap              0.0        0.0       0.96      width
jb_endcap           0.0        0.0       1.44      width
jb_fill_x1          0.0        0.0       0.48      width
jb_fill_x2          0.0        0.0       0.96      width
jb_fill_x4          0.0        0.0       1.92      width
solve total      4939.2    72368.0
all cells, both back ends, solve + GDS + LEF: 95.26 s wall
```
