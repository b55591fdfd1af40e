# jb_dff_neg

jb_dff_neg: negative-edge TSPC D flip-flop (the dual of Yuan-Svensson's 9-transistor DFF).
Stage 1, N-C2MOS latch stage, transparent while CK is high:   X  = NOT D
Stage 2, pre-discharged while CK is high, evaluates while low: Y  = NOT X
Stage 3, P-C2MOS latch stage, transparent while CK is low:    QN = NOT Y
QN takes NOT D at the falling edge of CK. Clocked devices: 2 NMOS, 2 PMOS (x nfck).
Parameters: wck, nfck, wn, wp.

- pins: D CK QN VDD VSS VBN VNW
- size: 6.720 x 4.620 um (31.05 um2)
- parameters (defaults): wck=0.60u nfck=1 wn=0.60u wp=0.80u

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_dff_neg | 0 | PASS | VBN | 0 |
| jb_dff_neg__p1 | 0 | PASS | VBN | 0 |
| jb_dff_neg__p2 | 0 | PASS | VBN | 0 |

![jb_dff_neg](jb_dff_neg.png)

Regenerate with `make report`. Views: `jb_dff_neg.cdl` (hand-written), `jb_dff_neg.v` (model); GDS in build/, LEF in lib/.
