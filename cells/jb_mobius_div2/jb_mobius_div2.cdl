* jb_mobius_div2: divide-by-2, jb_dff_neg with QN fed back to D (Moebius counter).
* QN toggles at every falling edge of CK. Defaults: wck=0.60 nfck=1 wn=0.60 wp=0.80.
.SUBCKT jb_mobius_div2 CK QN VDD VSS VBN VNW
MP1D X QN VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
MN1CK0 X CK a VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MN1D a QN VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MP2CK0 b CK VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.60u
MP2X Y X b VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
MN2CK0 Y CK VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MP3Y c Y VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
MP3CK0 QN CK c VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.60u
MN3Y QN Y VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
.ENDS
