# jb_fill_x1

jb_fill_x1: no devices. Rails, bias stripes and wells only.

- pins: VDD VSS VBN VNW
- size: 0.480 x 4.620 um (2.22 um2)

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_fill_x1 | 0 | PASS | VBN | 0 |

![jb_fill_x1](jb_fill_x1.png)

Regenerate with `make report`. Views: `jb_fill_x1.cdl` (hand-written), `jb_fill_x1.v` (model); GDS in build/, LEF in lib/.
