# jb_inv_x4

jb_inv_x4: inverter, four fingers. Hand-written, not extracted.

- pins: A Y VDD VSS VBN VNW
- size: 3.840 x 4.620 um (17.74 um2)

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_inv_x4 | 0 | PASS | VBN | 0 |

![jb_inv_x4](jb_inv_x4.png)

Measured (extracted, ngspice): [rowcells.md](../../reports/rowcells.md).

Regenerate with `make report`. Views: `jb_inv_x4.cdl` (hand-written), `jb_inv_x4.v` (model); GDS in build/, LEF in lib/.
