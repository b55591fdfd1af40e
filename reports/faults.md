# Planted faults

Each fault is planted in a damaged copy (a cell's sign-off wrapper: endcap, tap, cell, tap, endcap, substrate tie), and the kit's DRC (`run_drc.py --no_density`, full deck) or LVS (`run_lvs.py --run_mode=deep`, strict ports) must catch it; rule faults go to the generator. Made by `make faults` (`tests/faults.py`); `tests/test_faults.py` fails if one is not caught (it is also the one home of the damaged-copy tests once in test_signoff.py). Limits: a spacing fault moves one edge to one grid step (5 nm) below the rule, and its partner moves the same edge to exactly the rule; a W or L fault is one CDL step (0.001 um) either way (the kit compares MOS W and L exactly), its partner the exact value rewritten; each partner must pass (DRC clean, LVS PASS). The port swaps' partner is the control (the committed .SUBCKT lines; the wrapper instances each cell in its documented pin order, `signoff.documented_pins`).

| fault | cell | damaged copy | caught by | detail (rule name / LVS mismatch) |
|---|---|---|---|---|
| undamaged control | jb_imp_latch | `build/faults/control/jb_imp_latch` | passes (must) | DRC clean; LVS PASS, NMOS body VBN |
| undamaged control | jb_inv_x1 | `build/faults/control/jb_inv_x1` | passes (must) | DRC clean; LVS PASS, NMOS body VBN |
| Metal1 spacing one step below M1.b | jb_inv_x1 | `build/faults/1_m1_space/jb_inv_x1` | DRC | DRC: M1.b:1 |
| GatPoly spacing one step below Gat.b | jb_imp_latch | `build/faults/1_gat_space/jb_imp_latch` | DRC | DRC: Gat.b:1 |
| only Cont of a node removed | jb_inv_x1 | `build/faults/2_cont_only/jb_inv_x1` | LVS | LVS: Port mismatch '$8' vs. 'A'; NMOS body VBN |
| IMP latch inputs A and B swapped | jb_imp_latch | `build/faults/3_ab_swap/jb_imp_latch` | LVS | LVS: Port mismatch 'A' vs. 'B'; Port mismatch 'B' vs. 'A'; NMOS body VBN |
| internal net's Metal1 cut in two | jb_imp_latch | `build/faults/4_inner_cut/jb_imp_latch` | LVS | LVS: Net $8 is not matching any net from reference netlist; Net $9 is not matching any net from reference netlist; (+2 more); schematic nets unmatched: P1,P1B,VBN,VNW,X; devices unmatched: N1A, P1CK, P1CKB, P1A, P1BN; NMOS body VBN |
| only via of the body-bias net VBN removed | jb_inv_x1 | `build/faults/5_vbn_via/jb_inv_x1` | LVS | LVS: Port mismatch '$6' vs. 'VBN'; NMOS body \$6 |
| gap in the isolation ring | jb_inv_x1 | `build/faults/6_ring/jb_inv_x1` | DRC + LVS | DRC: NW.b:1; LVS: Port mismatch 'SUB,VBN' vs. 'VBN'; NMOS body SUB\|VBN |
| nBuLay removed (no isolation) | jb_inv_x1 | `build/faults/6_nbulay/jb_inv_x1` | LVS | LVS: Port mismatch 'SUB,VBN' vs. 'VBN'; NMOS body SUB\|VBN |
| CDL: one device's W one step up | jb_inv_x1 | `build/faults/7_cdl_w_up/jb_inv_x1` | LVS | LVS: Net VSS is not matching any net from reference netlist; Net VBN is not matching any net from reference netlist; (+2 more); schematic nets unmatched: A,VBN,VSS,Y; devices unmatched: N0 (W=0.701 L=0.13) only in schematic, $1 (W=0.7 L=0.13) only in layout; NMOS body VBN |
| CDL: one device's W one step down | jb_inv_x1 | `build/faults/7_cdl_w_down/jb_inv_x1` | LVS | LVS: Net VSS is not matching any net from reference netlist; Net VBN is not matching any net from reference netlist; (+2 more); schematic nets unmatched: A,VBN,VSS,Y; devices unmatched: N0 (W=0.699 L=0.13) only in schematic, $1 (W=0.7 L=0.13) only in layout; NMOS body VBN |
| CDL: one device's L one step up | jb_inv_x1 | `build/faults/7_cdl_l_up/jb_inv_x1` | LVS | LVS: Net VSS is not matching any net from reference netlist; Net VBN is not matching any net from reference netlist; (+2 more); schematic nets unmatched: A,VBN,VSS,Y; devices unmatched: N0 (W=0.7 L=0.131) only in schematic, $1 (W=0.7 L=0.13) only in layout; NMOS body VBN |
| CDL: one device's L one step down | jb_inv_x1 | `build/faults/7_cdl_l_down/jb_inv_x1` | LVS | LVS: Net VSS is not matching any net from reference netlist; Net VBN is not matching any net from reference netlist; (+2 more); schematic nets unmatched: A,VBN,VSS,Y; devices unmatched: N0 (W=0.7 L=0.129) only in schematic, $1 (W=0.7 L=0.13) only in layout; NMOS body VBN |
| CDL: gate nets of two devices swapped | jb_imp_latch | `build/faults/7_cdl_swap/jb_imp_latch` | LVS | LVS: schematic nets unmatched: A,B,BN,X; devices unmatched: NB, N1A; NMOS body VBN |
| CDL: VBN and VNW swapped on the .SUBCKT line | jb_inv_x1 | `build/faults/7_port_swap_bias/jb_inv_x1` | LVS | LVS: Port mismatch 'VBN' vs. 'VNW'; Port mismatch 'VNW' vs. 'VBN'; NMOS body VBN |
| CDL: CK and Q swapped on the .SUBCKT line | jb_imp_latch | `build/faults/7_port_swap_io/jb_imp_latch` | LVS | LVS: Port mismatch 'CK' vs. 'Q'; Port mismatch 'Q' vs. 'CK'; NMOS body VBN |
| rule value broken: --rule M1_b=1.0 | jb_inv_x1 (gen) | `build/faults/8_rule_override/gen` | generator (unsat) | GEN: jetbias: unsat: rules in conflict: Cnt_a, Cnt_d, Gat_d, M1_a, M1_b, M1_c1, pSD_b, pSD_i, row_tracks |
| rule value broken: M1_b=1.0 in a scratch copy of the kit's rule JSON | jb_inv_x1 (gen) | `build/faults/8_rule_json/gen` | generator (unsat) | GEN: jetbias: unsat: rules in conflict: Cnt_a, Cnt_d, Gat_d, M1_a, M1_b, M1_c1, pSD_b, pSD_i, row_tracks |
| Metal1 spacing exactly M1.b | jb_inv_x1 | `build/faults/1_m1_space_at/jb_inv_x1` | passes (must) | DRC: clean |
| GatPoly spacing exactly Gat.b | jb_imp_latch | `build/faults/1_gat_space_at/jb_imp_latch` | passes (must) | DRC: clean |
| CDL: the device's W and L rewritten at their exact values | jb_inv_x1 | `build/faults/7_cdl_wl_at/jb_inv_x1` | passes (must) | LVS: PASS; NMOS body VBN |
| LEF pin moved off its shape | | | OpenROAD detailed route: short A/Y (tests/test_block.py) | built elsewhere |
| Liberty entry x 2 or x 0.5, rise/fall or sense swapped, fastest state kept | | | independent Liberty check (tests/test_libcheck.py) | built elsewhere |

faults: 17/17 caught by the expected check, 3/3 partners at the limit pass, control passes; total 40 s (3 checks at a time)

## What each damaged copy changes

- `1_m1_space` (jb_inv_x1): 8/0 edge (3330,4085;3490,4085) of the shape at (3330,865;3490,4085) moved 210 nm: spacing 385 -> 175 nm < M1.b 180 nm
- `1_gat_space` (jb_imp_latch): 5/0 edge (6525,2395;6525,2095) of the shape at (6225,2095;6525,4345) moved 335 nm: spacing 510 -> 175 nm < Gat.b 180 nm
- `2_cont_only` (jb_inv_x1): the only Cont of the GatPoly piece (2920,635;3220,4345) removed (at (2990,2165;3150,2325))
- `3_ab_swap` (jb_imp_latch): labels A and B swapped
- `4_inner_cut` (jb_imp_latch): Metal1 of internal net (4 contacts) cut at x=6.485..6.665 um across (5485,985;7670,4065)
- `5_vbn_via` (jb_inv_x1): every Via1 on the VBN stripe removed
- `6_ring` (jb_inv_x1): NWell ring cut at x=2.600..3.000 um under VSS
- `6_nbulay` (jb_inv_x1): every nBuLay shape removed
- `7_cdl_w_up` (jb_inv_x1): MN0 W 0.70u -> 0.701u (+1 step of 0.001 um)
- `7_cdl_w_down` (jb_inv_x1): MN0 W 0.70u -> 0.699u (-1 step of 0.001 um)
- `7_cdl_l_up` (jb_inv_x1): MN0 L 0.13u -> 0.131u (+1 step of 0.001 um)
- `7_cdl_l_down` (jb_inv_x1): MN0 L 0.13u -> 0.129u (-1 step of 0.001 um)
- `7_cdl_swap` (jb_imp_latch): gates of MNB (B) and MN1A (A) swapped
- `7_port_swap_bias` (jb_inv_x1): .SUBCKT jb_inv_x1 with VBN and VNW swapped
- `7_port_swap_io` (jb_imp_latch): .SUBCKT jb_imp_latch with CK and Q swapped
- `8_rule_override` (jb_inv_x1 (gen)): M1_b=1.0 (--rule)
- `8_rule_json` (jb_inv_x1 (gen)): M1_b=1.0 (scratch rule JSON)
- `1_m1_space_at` (jb_inv_x1): 8/0 edge (3330,4085;3490,4085) of the shape at (3330,865;3490,4085) moved 205 nm: spacing 385 -> 180 nm = M1.b 180 nm
- `1_gat_space_at` (jb_imp_latch): 5/0 edge (6525,2395;6525,2095) of the shape at (6225,2095;6525,4345) moved 330 nm: spacing 510 -> 180 nm = Gat.b 180 nm
- `7_cdl_wl_at` (jb_inv_x1): MN0 W 0.70u -> 0.700u (+0 steps of 0.001 um); MN0 L 0.13u -> 0.130u (+0 steps of 0.001 um)
