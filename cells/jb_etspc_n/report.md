# jb_etspc_n

jb_etspc_n: ETSPC n-stage. The data PMOS pulls Y up while D is low; the clocked NMOS
(nfck fingers of wck) pulls Y down while CK is high and is sized to win the ratio.
NMOS body VBN (isolated p-well), PMOS body VNW.
Parameters are the PCell's: wck, nfck (m = fingers in parallel), wd.

- pins: D CK Y VDD VSS VBN VNW
- size: 2.400 x 4.620 um (11.09 um2)
- parameters (defaults): wck=0.80u nfck=1 wd=0.50u

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_etspc_n | 0 | PASS | VBN | 0 |
| jb_etspc_n__p1 | 0 | PASS | VBN | 0 |
| jb_etspc_n__p2 | 0 | PASS | VBN | 0 |

![jb_etspc_n](jb_etspc_n.png)

Regenerate with `make report`. Views: `jb_etspc_n.cdl` (hand-written), `jb_etspc_n.v` (model); GDS in build/, LEF in lib/.
