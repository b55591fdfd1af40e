# jb_div89: divide-by-8/9 around the IMP prescaler

The digital part of a dual-modulus divide-by-8/9: jb_div45's chain (the IMP prescaler, a second
jb_prescaler23 on its full-swing output as an ETSPC divide-by-2, the mode path) followed by a
jb_mobius_div2 whose output Q gates MC (MC3 = MC AND Q), so that one of the two 4/5 cycles of
each output cycle can take the extra input period. The clock-offset shifter is outside the
macro: CKP in, MODE (the shifter's switch) and MB (its step capacitor) out. A hard macro placed
and routed by OpenROAD from our cells (13 logic cells; 33.6 x 36.96 um die, as jb_div45).

- views: `jb_div89.struct.v` (what OpenROAD places), `jb_div89.cdl` (hand CDL, hierarchical over
  the cells' hand CDLs), `jb_div89.v` (model), `lib/jb_div89.lef`
- `make div89`: OpenROAD (0 route violations), kit DRC 0, kit LVS PASS against the hand CDL,
  Magic extraction, then the extracted macro with an ideal offset shifter against the model.
- Measured (extracted, ideal shifter: CKP = 0.63 V sine on VDD/2, VDD/3 while MB is low; 10 fF from MB to ground;
  Q carries one kit sg13g2_inv_1 with 2 fF on its output; `sim/chain.py` `simulate_macro`), MC
  stepping 0, 1, 0 over 80 + 90 + 80 input cycles, rising edges of Q against the model:

  | corner | GHz | output periods | mismatching edges (229 cycles) |
  |---|---|---|---|
  | TT 1.20 V 27 C | 5.0 | 8, 9, 10 | 20 |
  | TT 1.20 V 27 C | 5.25, 5.5, 5.625 | 8, 9 (the extra period late) | 20 |
  | TT 1.20 V 27 C | 5.75, 5.875, 6.0, **6.125**, 6.25, 6.375, 6.5 | 8 x8, 9 x10, 8 x9 | 0 |
  | TT 1.20 V 27 C | 6.625 | 8, 10, 12 | 36 |
  | TT 1.20 V 27 C | 6.75, 7.0, 7.25 | 8 only | 37 |
  | SS 1.08 V 125 C | 3.0-5.0 (every 0.25) | 8 only | 37 (38 at 3.5) |
  | SS 1.08 V 125 C | 5.25, 5.5, 5.75 | 12-18 | 32-36 |

  The routing follows the cells' LEF: when the pin ports changed (pin access, `tech/README.md`),
  OpenROAD's routes changed and the TT clean range moved up from 5.375-5.625 GHz.
  The TT test point (bold) sits in the middle of the clean range. At the kit's slow corner
  (`python3 sim/chain.py sweep build/div89/jb_div89.pex.spice jb_div89 --corner ss`) no frequency
  divides by 9: the low-offset pulse must land within about one input period, a window fixed in
  time by gate delays, and at 1.08 V the mode path misses it. Below the TT range the pulse is too
  wide and the prescaler divides by 3 twice (10 in place of 9).
- Design note: D2 has its own clock inverter. With D2's clock on q2b, the mode path's node, the
  extracted macro never divided by 9 at SS 1.20 V 125 C (4.0-5.25 GHz) and only at 5.25 GHz at TT;
  with a jb_inv_x2 driving both it divided by 10.
- Unmet (`UNMET.md`): div89_macro_ss (SS 1.08 V 125 C, 4.75 GHz); chain89_common_band (the cell-level
  study, `reports/chain.md`: no band at SS); the real shifter (see jb_div45).
