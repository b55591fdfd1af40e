# jb_tspc_lh

jb_tspc_lh: TSPC latch, transparent while CK is high (two N-C2MOS stages).
Stage 1: X = NOT D, stage 2: Q = NOT X; each a data PMOS pull-up and a clocked NMOS
over a data NMOS pull-down. Parameters: wck, nfck, wn, wp.

- pins: D CK Q VDD VSS VBN VNW
- size: 3.840 x 4.620 um (17.74 um2)
- parameters (defaults): wck=0.60u nfck=1 wn=0.60u wp=0.80u

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_tspc_lh | 0 | PASS | VBN | 0 |
| jb_tspc_lh__p1 | 0 | PASS | VBN | 0 |
| jb_tspc_lh__p2 | 0 | PASS | VBN | 0 |

![jb_tspc_lh](jb_tspc_lh.png)

Regenerate with `make report`. Views: `jb_tspc_lh.cdl` (hand-written), `jb_tspc_lh.v` (model); GDS in build/, LEF in lib/.
