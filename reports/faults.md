# Planted faults

Each fault is planted in a damaged copy (a cell's sign-off wrapper: endcap, tap, cell, tap, endcap, substrate tie), and the kit's DRC (`run_drc.py --no_density`, full deck) or LVS (`run_lvs.py --run_mode=deep`, strict ports) must catch it; rule faults go to the generator. Made by `make faults` (`klayout/faults.py`); `tests/test_faults.py` fails if one is not caught (it is also the one home of the damaged-copy tests once in test_signoff.py). A fault's DRC column lists every rule the copy breaks: moving a shape can also uncover its contact or pin.

| fault | cell | damaged copy | caught by | detail (rule name / LVS mismatch) |
|---|---|---|---|---|
| undamaged control | jb_imp_latch | `build/faults/control/jb_imp_latch` | passes (must) | DRC clean; LVS PASS, NMOS body VBN |
| undamaged control | jb_inv_x1 | `build/faults/control/jb_inv_x1` | passes (must) | DRC clean; LVS PASS, NMOS body VBN |
| Metal1 spacing cut below M1.b | jb_inv_x1 | `build/faults/1_m1_space/jb_inv_x1` | DRC | DRC: Cnt.h:1, M1.b:1, M1.c:1, M1.c1:1, Pin.e:1 |
| GatPoly spacing cut below Gat.b | jb_imp_latch | `build/faults/1_gat_space/jb_imp_latch` | DRC | DRC: Cnt.d:2, Cnt.g:1, Cnt.j:2, Gat.b:1 |
| only Cont of a node removed | jb_inv_x1 | `build/faults/2_cont_only/jb_inv_x1` | LVS | LVS: Port mismatch '$8' vs. 'A'; NMOS body VBN |
| IMP latch inputs A and B swapped | jb_imp_latch | `build/faults/3_ab_swap/jb_imp_latch` | LVS | LVS: Port mismatch 'A' vs. 'B'; Port mismatch 'B' vs. 'A'; NMOS body VBN |
| internal net's Metal1 cut in two | jb_imp_latch | `build/faults/4_inner_cut/jb_imp_latch` | LVS | LVS: Net $9 is not matching any net from reference netlist; Net $10 is not matching any net from reference netlist; (+2 more); schematic nets unmatched: VBN,VNW,X; devices unmatched: N1A, P1BN, P1A; NMOS body VBN |
| only via of the body-bias net VBN removed | jb_inv_x1 | `build/faults/5_vbn_via/jb_inv_x1` | LVS | LVS: Port mismatch '$6' vs. 'VBN'; NMOS body \$6 |
| gap in the isolation ring | jb_inv_x1 | `build/faults/6_ring/jb_inv_x1` | DRC + LVS | DRC: NW.b:1; LVS: Port mismatch 'SUB,VBN' vs. 'VBN'; NMOS body SUB\|VBN |
| nBuLay removed (no isolation) | jb_inv_x1 | `build/faults/6_nbulay/jb_inv_x1` | LVS | LVS: Port mismatch 'SUB,VBN' vs. 'VBN'; NMOS body SUB\|VBN |
| CDL: device width changed | jb_inv_x1 | `build/faults/7_cdl_width/jb_inv_x1` | LVS | LVS: Net VSS is not matching any net from reference netlist; Net VBN is not matching any net from reference netlist; (+2 more); schematic nets unmatched: A,VBN,VSS,Y; devices unmatched: N0 (W=0.525 L=0.13) only in schematic, $1 (W=0.7 L=0.13) only in layout; NMOS body VBN |
| CDL: gate nets of two devices swapped | jb_imp_latch | `build/faults/7_cdl_swap/jb_imp_latch` | LVS | LVS: schematic nets unmatched: A,B,BN,X; devices unmatched: NB, N1A; NMOS body VBN |
| rule value broken: --rule M1_b=1.0 | jb_inv_x1 (gen) | `build/faults/8_rule_override/gen` | generator (unsat) | GEN: jetbias: unsat: rules in conflict: Cnt_a, Cnt_d, Gat_d, M1_a, M1_b, M1_c1, pSD_b, pSD_i, row_tracks |
| rule value broken: M1_b=1.0 in a scratch copy of the kit's rule JSON | jb_inv_x1 (gen) | `build/faults/8_rule_json/gen` | generator (unsat) | GEN: jetbias: unsat: rules in conflict: Cnt_a, Cnt_d, Gat_d, M1_a, M1_b, M1_c1, pSD_b, pSD_i, row_tracks |
| LEF pin moved off its shape | | | OpenROAD detailed route: short A/Y (tests/test_block.py) | built elsewhere |
| Liberty delay halved | | | arc re-simulation off by > 10 % (tests/test_liberty.py) | built elsewhere |

faults: 12/12 caught by the expected check, control passes; total 69 s (3 checks at a time)

## What each damaged copy changes

- `1_m1_space` (jb_inv_x1): 8/0 shape at (2990,2115;3150,2785) moved by 20,0 nm: spacing 180 -> 160 nm < M1.b 180 nm
- `1_gat_space` (jb_imp_latch): 5/0 shape at (6225,635;6525,4345) moved by -350,0 nm: spacing 510 -> 160 nm < Gat.b 180 nm
- `2_cont_only` (jb_inv_x1): the only Cont of the GatPoly piece (2920,635;3220,4345) removed (at (2990,2165;3150,2325))
- `3_ab_swap` (jb_imp_latch): as signoff.py wrap --damage ab_swap
- `4_inner_cut` (jb_imp_latch): Metal1 of internal net (4 contacts) cut at x=6.890..7.070 um across (5890,985;8075,4065)
- `5_vbn_via` (jb_inv_x1): as signoff.py wrap --damage vbn_via
- `6_ring` (jb_inv_x1): as signoff.py wrap --damage ring
- `6_nbulay` (jb_inv_x1): as signoff.py wrap --damage nbulay
- `7_cdl_width` (jb_inv_x1): MN0 w=0.70u -> w=0.525u
- `7_cdl_swap` (jb_imp_latch): gates of MNB (B) and MN1A (A) swapped
- `8_rule_override` (jb_inv_x1 (gen)): M1_b=1.0 (--rule)
- `8_rule_json` (jb_inv_x1 (gen)): M1_b=1.0 (scratch rule JSON)
