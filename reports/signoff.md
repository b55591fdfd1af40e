# Sign-off of every cell

Kit DRC: run_drc.py --no_density, full deck (extra rules on). Kit LVS: run_lvs.py --run_mode=deep, strict ports.
Each cell in its wrapper row (endcap, tap, cell, tap, endcap; device-free cells beside an inverter);
abutment DRC: the cell's structure of four rows beside synthetic worst-case neighbours (shapes at the
template's side distances), itself and its mirror (klayout/abutment.py); the all-pairs array is
`make abut-array`.

| cell               | DRC errors | LVS   | NMOS body  | abutment DRC | rules violated
|--------------------|------------|-------|------------|--------------|----------------
| jb_inv_x1          |          0 | PASS  | VBN        |            0 | 
| jb_inv_x2          |          0 | PASS  | VBN        |            0 | 
| jb_inv_x4          |          0 | PASS  | VBN        |            0 | 
| jb_buf_x2          |          0 | PASS  | VBN        |            0 | 
| jb_buf_x8          |          0 | PASS  | VBN        |            0 | 
| jb_tiehi           |          0 | PASS  | VBN        |            0 | 
| jb_tielo           |          0 | PASS  | VBN        |            0 | 
| jb_tap             |          0 | PASS  | VBN        |            0 | 
| jb_fill_x1         |          0 | PASS  | VBN        |            0 | 
| jb_fill_x2         |          0 | PASS  | VBN        |            0 | 
| jb_fill_x4         |          0 | PASS  | VBN        |            0 | 
| jb_etspc_n         |          0 | PASS  | VBN        |            0 | 
| jb_etspc_p         |          0 | PASS  | VBN        |            0 | 
| jb_tspc_lh         |          0 | PASS  | VBN        |            0 | 
| jb_tspc_ll         |          0 | PASS  | VBN        |            0 | 
| jb_dff_neg         |          0 | PASS  | VBN        |            0 | 
| jb_mobius_div2     |          0 | PASS  | VBN        |            0 | 
| jb_imp_latch       |          0 | PASS  | VBN        |            0 | 
| jb_prescaler23     |          0 | PASS  | VBN        |            0 | 
| jb_aoi21_x1        |          0 | PASS  | VBN        |            0 | 
| jb_endcap          |          0 | PASS  | VBN        |            - | 
| jb_etspc_n__p1     |          0 | PASS  | VBN        |            0 | 
| jb_etspc_n__p2     |          0 | PASS  | VBN        |            0 | 
| jb_etspc_p__p1     |          0 | PASS  | VBN        |            0 | 
| jb_etspc_p__p2     |          0 | PASS  | VBN        |            0 | 
| jb_tspc_lh__p1     |          0 | PASS  | VBN        |            0 | 
| jb_tspc_lh__p2     |          0 | PASS  | VBN        |            0 | 
| jb_tspc_ll__p1     |          0 | PASS  | VBN        |            0 | 
| jb_tspc_ll__p2     |          0 | PASS  | VBN        |            0 | 
| jb_dff_neg__p1     |          0 | PASS  | VBN        |            0 | 
| jb_dff_neg__p2     |          0 | PASS  | VBN        |            0 | 
| jb_mobius_div2__p1 |          0 | PASS  | VBN        |            0 | 
| jb_mobius_div2__p2 |          0 | PASS  | VBN        |            0 | 
| jb_imp_latch__p1   |          0 | PASS  | VBN        |            0 | 
| jb_imp_latch__p2   |          0 | PASS  | VBN        |            0 | 

sign-off: 35 cells, 0 DRC errors, 35/35 LVS pass, 34/34 abutment structures clean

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
| jb_aoi21_x1 | 3.36 x 4.62 | 15.52 | sg13g2_a21oi_1 | 2.40 x 3.78 | 9.07 | 1.71 |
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
| jb_imp_latch | 8.16 x 4.62 | 37.70 | (no kit counterpart) | | | |

Generator solve times (CP-SAT and z3 side by side, both giving the same width): `make bench` (build/bench.txt).
