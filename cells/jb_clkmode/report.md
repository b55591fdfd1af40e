# jb_clkmode

Clock-offset mode cell for jb_prescaler23. CKIN is AC-coupled into CKP through a cap_cmim
(10 x 10 um); CKP's DC level comes through RB from VB, which RT, RD and RX (rppd, w 0.5 um,
l 20 um each) and the MODE switch (sg13_lv_nmos, 4 um) set to 0.60 V (MODE 0, divide-by-2)
or 0.40 V (MODE 1, divide-by-3). The substrate tie (ptap) is in the cell.

- pins: CKIN (TopMetal1 plate), CKP (Metal2), MODE (Metal1), VDD, VSS (Metal1 rails)
- size: 12.00 x 23.10 um, a free-form macro (LEF CLASS BLOCK), not a row cell
- parameters (PCell and `jetbias gen clkmode --param ...`): rw, rl (resistance), cw, cl (capacitance), wn
- kit DRC (full deck, no density): 0 errors; kit LVS: PASS, with four rppd w=0.5u l=20u, one cap_cmim
  w=10u l=10u and the switch extracted (`tests/test_clkmode.py`)
- DC test, switching into the extracted prescaler, high-pass corner: [clkmode.md](../../reports/clkmode.md)

Regenerate with `make modecell`. Views: `jb_clkmode.cdl` (hand-written), `jb_clkmode.v` (stub, no logic).
