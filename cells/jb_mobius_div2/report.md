# jb_mobius_div2

jb_mobius_div2: divide-by-2, jb_dff_neg with QN fed back to D (Moebius counter).
QN toggles at every falling edge of CK.
Parameters: wck, nfck, wn, wp.

- pins: CK QN VDD VSS VBN VNW
- size: 6.720 x 4.620 um (31.05 um2)
- parameters (defaults): wck=0.60u nfck=1 wn=0.60u wp=0.80u

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_mobius_div2 | 0 | PASS | VBN | 0 |
| jb_mobius_div2__p1 | 0 | PASS | VBN | 0 |
| jb_mobius_div2__p2 | 0 | PASS | VBN | 0 |

![jb_mobius_div2](jb_mobius_div2.png)

Measured (extracted, ngspice): [div2.md](../../reports/div2.md).

Regenerate with `make report`. Views: `jb_mobius_div2.cdl` (hand-written), `jb_mobius_div2.v` (model); GDS in build/, LEF in lib/.
