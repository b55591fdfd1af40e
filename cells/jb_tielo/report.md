# jb_tielo

jb_tielo: tie-low. The PMOS diode holds net1 at VDD; the NMOS it turns on drives LO.

- pins: LO VDD VSS VBN VNW
- size: 1.440 x 4.620 um (6.65 um2)

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_tielo | 0 | PASS | VBN | 0 |

![jb_tielo](jb_tielo.png)

Regenerate with `make report`. Views: `jb_tielo.cdl` (hand-written), `jb_tielo.v` (model); GDS in build/, LEF in lib/.
