# jb_inv_x1

jb_inv_x1: inverter, one finger. Hand-written, not extracted.
NMOS body on VBN (isolated p-well), PMOS body on VNW (N-well).

- pins: A Y VDD VSS VBN VNW
- size: 1.440 x 4.620 um (6.65 um2)

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_inv_x1 | 0 | PASS | VBN | 0 |

![jb_inv_x1](jb_inv_x1.png)

Measured (extracted, ngspice): [rowcells.md](../../reports/rowcells.md).

Regenerate with `make report`. Views: `jb_inv_x1.cdl` (hand-written), `jb_inv_x1.v` (model); GDS in build/, LEF in lib/.
