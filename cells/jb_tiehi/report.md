# jb_tiehi

jb_tiehi: tie-high. The NMOS diode holds net1 at VSS; the PMOS it turns on drives HI.

- pins: HI VDD VSS VBN VNW
- size: 1.440 x 4.620 um (6.65 um2)

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_tiehi | 0 | PASS | VBN | 0 |

![jb_tiehi](jb_tiehi.png)

Regenerate with `make report`. Views: `jb_tiehi.cdl` (hand-written), `jb_tiehi.v` (model); GDS in build/, LEF in lib/.
