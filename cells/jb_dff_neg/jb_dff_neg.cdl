* jb_dff_neg: negative-edge TSPC D flip-flop (the dual of Yuan-Svensson's 9-transistor DFF).
* Stage 1, N-C2MOS latch stage, transparent while CK is high:   X  = NOT D
* Stage 2, pre-discharged while CK is high, evaluates while low: Y  = NOT X
* Stage 3, P-C2MOS latch stage, transparent while CK is low:    QN = NOT Y
* QN takes NOT D at the falling edge of CK. Clocked devices: 2 NMOS, 2 PMOS (x nfck).
* Parameters: wck, nfck, wn, wp.
.SUBCKT jb_dff_neg D CK QN VDD VSS VBN VNW wck=0.60u nfck=1 wn=0.60u wp=0.80u
MP1D X D VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
MN1CK X CK a VBN sg13_lv_nmos l=0.13u ng=1 m=nfck w=wck
MN1D a D VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wn
MP2CK b CK VDD VNW sg13_lv_pmos l=0.13u ng=1 m=nfck w=wck
MP2X Y X b VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
MN2CK Y CK VSS VBN sg13_lv_nmos l=0.13u ng=1 m=nfck w=wck
MP3Y c Y VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
MP3CK QN CK c VNW sg13_lv_pmos l=0.13u ng=1 m=nfck w=wck
MN3Y QN Y VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wn
.ENDS
