# jb_etspc_p

jb_etspc_p: ETSPC p-stage. The data NMOS pulls Y down while D is high; the clocked PMOS
(nfck fingers of wck) pulls Y up while CK is low.
Parameters are the PCell's: wck, nfck (m = fingers in parallel), wd.

- pins: D CK Y VDD VSS VBN VNW
- size: 2.400 x 4.620 um (11.09 um2)
- parameters (defaults): wck=0.80u nfck=1 wd=0.50u

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_etspc_p | 0 | PASS | VBN | 0 |
| jb_etspc_p__p1 | 0 | PASS | VBN | 0 |
| jb_etspc_p__p2 | 0 | PASS | VBN | 0 |

![jb_etspc_p](jb_etspc_p.png)

Regenerate with `make report`. Views: `jb_etspc_p.cdl` (hand-written), `jb_etspc_p.v` (model); GDS in build/, LEF in lib/.
