* jb_tspc_ll: TSPC latch, transparent while CK is low (two P-C2MOS stages).
* Each stage: a data PMOS over a clocked PMOS pull-up, a data NMOS pull-down.
* Parameters: wck, nfck, wn, wp.
.SUBCKT jb_tspc_ll D CK Q VDD VSS VBN VNW wck=0.60u nfck=1 wn=0.60u wp=0.80u
MP1D m1 D VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
MP1CK X CK m1 VNW sg13_lv_pmos l=0.13u ng=1 m=nfck w=wck
MN1D X D VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wn
MP2D m2 X VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
MP2CK Q CK m2 VNW sg13_lv_pmos l=0.13u ng=1 m=nfck w=wck
MN2D Q X VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wn
.ENDS
