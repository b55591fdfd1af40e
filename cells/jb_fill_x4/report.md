# jb_fill_x4

jb_fill_x4: no devices. Rails, bias stripes and wells only.

- pins: VDD VSS VBN VNW
- size: 1.920 x 4.620 um (8.87 um2)

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_fill_x4 | 0 | PASS | VBN | 0 |

![jb_fill_x4](jb_fill_x4.png)

Regenerate with `make report`. Views: `jb_fill_x4.cdl` (hand-written), `jb_fill_x4.v` (model); GDS in build/, LEF in lib/.
