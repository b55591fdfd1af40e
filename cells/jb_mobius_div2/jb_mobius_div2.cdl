* jb_mobius_div2: divide-by-2, jb_dff_neg with QN fed back to D (Moebius counter).
* QN toggles at every falling edge of CK.
* Parameters: wck, nfck, wn, wp.
.SUBCKT jb_mobius_div2 CK QN VDD VSS VBN VNW wck=0.60u nfck=1 wn=0.60u wp=0.80u
MP1D X QN VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
MN1CK X CK a VBN sg13_lv_nmos l=0.13u ng=1 m=nfck w=wck
MN1D a QN VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wn
MP2CK b CK VDD VNW sg13_lv_pmos l=0.13u ng=1 m=nfck w=wck
MP2X Y X b VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
MN2CK Y CK VSS VBN sg13_lv_nmos l=0.13u ng=1 m=nfck w=wck
MP3Y c Y VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
MP3CK QN CK c VNW sg13_lv_pmos l=0.13u ng=1 m=nfck w=wck
MN3Y QN Y VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wn
.ENDS
