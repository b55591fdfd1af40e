# jb_inv_x2

jb_inv_x2: inverter, two fingers. Hand-written, not extracted.

- pins: A Y VDD VSS VBN VNW
- size: 2.400 x 4.620 um (11.09 um2)

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_inv_x2 | 0 | PASS | VBN | 0 |

![jb_inv_x2](jb_inv_x2.png)

Measured (extracted, ngspice): [rowcells.md](../../reports/rowcells.md).

Regenerate with `make report`. Views: `jb_inv_x2.cdl` (hand-written), `jb_inv_x2.v` (model); GDS in build/, LEF in lib/.
