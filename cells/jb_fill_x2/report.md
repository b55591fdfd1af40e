# jb_fill_x2

jb_fill_x2: no devices. Rails, bias stripes and wells only.

- pins: VDD VSS VBN VNW
- size: 0.960 x 4.620 um (4.44 um2)

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_fill_x2 | 0 | PASS | VBN | 0 |

![jb_fill_x2](jb_fill_x2.png)

Regenerate with `make report`. Views: `jb_fill_x2.cdl` (hand-written), `jb_fill_x2.v` (model); GDS in build/, LEF in lib/.
