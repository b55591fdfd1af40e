# jb_buf_x2

jb_buf_x2: buffer, 1-finger input inverter driving a 2-finger output inverter.

- pins: A X VDD VSS VBN VNW
- size: 2.880 x 4.620 um (13.31 um2)

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_buf_x2 | 0 | PASS | VBN | 0 |

![jb_buf_x2](jb_buf_x2.png)

Measured (extracted, ngspice): [rowcells.md](../../reports/rowcells.md).

Regenerate with `make report`. Views: `jb_buf_x2.cdl` (hand-written), `jb_buf_x2.v` (model); GDS in build/, LEF in lib/.
