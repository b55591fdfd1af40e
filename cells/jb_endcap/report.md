# jb_endcap

jb_endcap: no devices. Rails, bias stripes and wells only.

- pins: VDD VSS VBN VNW
- size: 1.440 x 4.620 um (6.65 um2)

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_endcap | 0 | PASS | VBN | - |

![jb_endcap](jb_endcap.png)

Regenerate with `make report`. Views: `jb_endcap.cdl` (hand-written), `jb_endcap.v` (model); GDS in build/, LEF in lib/.
