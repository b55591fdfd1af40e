* jb_dff_neg: negative-edge TSPC D flip-flop (the dual of Yuan-Svensson's 9-transistor DFF).
* Stage 1, N-C2MOS latch stage, transparent while CK is high:   X  = NOT D
* Stage 2, pre-discharged while CK is high, evaluates while low: Y  = NOT X
* Stage 3, P-C2MOS latch stage, transparent while CK is low:    QN = NOT Y
* QN takes NOT D at the falling edge of CK. Clocked: 2 NMOS, 2 PMOS.
* Defaults: wck=0.60 nfck=1 wn=0.60 wp=0.80.
.SUBCKT jb_dff_neg D CK QN VDD VSS VBN VNW
MP1D X D VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
MN1CK0 X CK a VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MN1D a D VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MP2CK0 b CK VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.60u
MP2X Y X b VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
MN2CK0 Y CK VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MP3Y c Y VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
MP3CK0 QN CK c VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.60u
MN3Y QN Y VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
.ENDS
