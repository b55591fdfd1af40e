# jb_imp_latch

jb_imp_latch: latch computing material implication, transparent while CK is low:
Q = A IMP B = (NOT A) OR B (paper Table I); holds while CK is high.
A and B are not interchangeable: B is inverted first (BN), then
stage 1: X = NAND(A, BN) = A IMP B, pulled up through a clocked PMOS in each branch
         (MP1CK over MP1A, MP1CKB over MP1BN: no shared p1 node to route, so pin A
         stays reachable by a block router);
stage 2: Y = NOT X through the clocked PMOS MP2CK; Q = NOT Y.
Parameters: wck, nfck, wn, wp.

- pins: A B CK Q VDD VSS VBN VNW
- size: 8.160 x 4.620 um (37.70 um2)
- parameters (defaults): wck=0.60u nfck=1 wn=0.60u wp=0.80u

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_imp_latch | 0 | PASS | VBN | 0 |
| jb_imp_latch__p1 | 0 | PASS | VBN | 0 |
| jb_imp_latch__p2 | 0 | PASS | VBN | 0 |

![jb_imp_latch](jb_imp_latch.png)

Regenerate with `make report`. Views: `jb_imp_latch.cdl` (hand-written), `jb_imp_latch.v` (model); GDS in build/, LEF in lib/.
