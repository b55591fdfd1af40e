# jb_tspc_ll

jb_tspc_ll: TSPC latch, transparent while CK is low (two P-C2MOS stages).
Each stage: a data PMOS over a clocked PMOS pull-up, a data NMOS pull-down.
Parameters: wck, nfck, wn, wp.

- pins: D CK Q VDD VSS VBN VNW
- size: 3.840 x 4.620 um (17.74 um2)
- parameters (defaults): wck=0.60u nfck=1 wn=0.60u wp=0.80u

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_tspc_ll | 0 | PASS | VBN | 0 |
| jb_tspc_ll__p1 | 0 | PASS | VBN | 0 |
| jb_tspc_ll__p2 | 0 | PASS | VBN | 0 |

![jb_tspc_ll](jb_tspc_ll.png)

Regenerate with `make report`. Views: `jb_tspc_ll.cdl` (hand-written), `jb_tspc_ll.v` (model); GDS in build/, LEF in lib/.
