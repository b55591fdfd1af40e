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
- Measured (extracted, ideal shifter: CKP = 0.63 V sine on 0.60 V, 0.40 V while MB is low):
  TT 1.20 V 27 C 6 GHz and SS 1.20 V 125 C 5 GHz (the chain study's supply, not yet the kit's slow corner) divide 4, 5, 4 as MC steps 0, 1, 0, with 0 mismatching rising edges
  against the model in 159 input cycles. TT works at 5.5-6.0 GHz, SS at 4.5-5.0 GHz: no one frequency
  serves both corners, because the low-offset pulse must land in a window of about one input period
  that is fixed in time by gate delays.
- Unmet (`UNMET.md`, chain45_onchip_ss): the real shifter. jb_clkmode with a step capacitor MB-CKP divides by 5 only at TT
  (6.0-6.5 GHz with 40 fF) in the cell-level study, never at SS (`reports/chain.md`). The 8/9 macro is
  `cells/jb_div89/`.
