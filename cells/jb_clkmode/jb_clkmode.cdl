* jb_clkmode: clock-offset mode cell for jb_prescaler23 (hand CDL, never extracted).
* CKIN is AC-coupled into CKP by C0 (cap_cmim, PLUS = TopMetal1 plate = CKIN, MINUS = Metal5 plate = CKP).
* CKP takes its DC level from VB through RB. VB: RT (VDD-VB), RD (VB-VSS), RX (VB-NX);
* MN0 (gate MODE) pulls NX to VSS. MODE=0: VB = VDD/2 = 0.60 V; MODE=1: VB = VDD/3 = 0.40 V
* (plus MN0's on-resistance in series with RX).
* rppd: 3 terminals (ends, substrate); substrate and the NMOS body are the p-substrate, tied to VSS.
* Nominal values (kit models, typ): rppd w=0.5u l=20u about 10.4 kohm each; cap_cmim 10u x 10u about 152 fF.
.SUBCKT jb_clkmode CKIN CKP MODE VDD VSS
C0 CKIN CKP cap_cmim w=10u l=10u m=1
RT VDD VB VSS rppd w=0.5u l=20u m=1 b=0
RD VB VSS VSS rppd w=0.5u l=20u m=1 b=0
RX VB NX VSS rppd w=0.5u l=20u m=1 b=0
RB VB CKP VSS rppd w=0.5u l=20u m=1 b=0
MN0 NX MODE VSS VSS sg13_lv_nmos m=1 w=4.00u l=0.13u ng=1
.ENDS
