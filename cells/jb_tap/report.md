# jb_tap

jb_tap: no devices. Rails, bias stripes and wells only; its ptap ties VBN to the isolated p-well and its ntap ties VNW to the NWell (plain connections, not devices).

- pins: VDD VSS VBN VNW
- size: 0.960 x 4.620 um (4.44 um2)

| variant | DRC errors | LVS | NMOS body | abutment DRC |
|---|---|---|---|---|
| jb_tap | 0 | PASS | VBN | 0 |

![jb_tap](jb_tap.png)

Regenerate with `make report`. Views: `jb_tap.cdl` (hand-written), `jb_tap.v` (model); GDS in build/, LEF in lib/.
