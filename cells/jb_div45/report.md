# jb_div45: divide-by-4/5 around the IMP prescaler

The digital part of a dual-modulus divide-by-4/5: the IMP prescaler, an ETSPC divide-by-2 (a second
jb_prescaler23 on the prescaler's full-swing output, i.e. in its divide-by-2 mode), and the mode path
that turns MC into one low-offset pulse per output cycle (inv, aoi21 with a tie-low, two inverters of
delay, inv, inv_x4). The clock-offset shifter is outside the macro: CKP in, MODE (the shifter's switch)
and MB (its step capacitor) out. A hard macro placed and routed by OpenROAD from our cells.

- views: `jb_div45.struct.v` (what OpenROAD places), `jb_div45.cdl` (hand CDL, hierarchical over the
  cells' hand CDLs), `jb_div45.v` (model), `lib/jb_div45.lef`
- `make div45`: OpenROAD (0 route violations), kit DRC 0, kit LVS PASS against the hand CDL, Magic
  extraction, then the extracted macro with an ideal offset shifter against the model.
- Measured (extracted, ideal shifter: CKP = 0.63 V sine on VDD/2, VDD/3 while MB is low; 10 fF from MB to ground;
  Q carries one kit sg13g2_inv_1 with 2 fF on its output; `sim/chain.py` `simulate_macro`): at
  TT 1.20 V 27 C, 6 GHz, it divides 4, 5, 4 as MC steps 0, 1, 0, with 0 mismatching rising edges
  against the model in 159 input cycles. At the kit's slow corner, SS 1.08 V 125 C (offsets 0.54 /
  0.36 V), it never divides by 5: `python3 sim/chain.py sweep build/div45/jb_div45.pex.spice jb_div45
  --corner ss --ghz 3:6:0.25` gives 4 throughout at 3.0-5.0 GHz (21 mismatching edges: the added
  cycle is missing) and 5-7 at 5.25-6.0 GHz. The prescaler alone still answers a low-offset pulse at
  SS (`reports/chain.md`, timing window), so the mode path's delay puts the pulse outside its window.
- Unmet (`UNMET.md`): div45_macro_ss (SS 1.08 V 125 C), and from the cell-level study
  (`reports/chain.md`) chain45_common_band (no band at SS) and chain45_onchip_common_band: the real
  shifter, jb_clkmode with a 40 fF step capacitor MB-CKP, divides by 5 at TT 5.40-6.55 GHz only. The
  8/9 macro is `cells/jb_div89/`.
