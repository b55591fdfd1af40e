# jb_buf_x8

jb_buf_x8: buffer, 2-finger input inverter driving an 8-finger output inverter.

- pins: A X VDD VSS VBN VNW
- size: 7.680 x 4.620 um (35.48 um2)

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_buf_x8 | 0 | PASS | VBN | 0 |

![jb_buf_x8](jb_buf_x8.png)

Measured (extracted, ngspice): [rowcells.md](../../reports/rowcells.md).

Regenerate with `make report`. Views: `jb_buf_x8.cdl` (hand-written), `jb_buf_x8.v` (model); GDS in build/, LEF in lib/.
