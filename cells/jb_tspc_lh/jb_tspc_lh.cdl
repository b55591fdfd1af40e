* jb_tspc_lh: TSPC latch, transparent while CK is high (two N-C2MOS stages).
* Stage 1: X = NOT D, stage 2: Q = NOT X; each a data PMOS pull-up and a clocked NMOS
* over a data NMOS pull-down. Parameters: wck, nfck, wn, wp.
.SUBCKT jb_tspc_lh D CK Q VDD VSS VBN VNW wck=0.60u nfck=1 wn=0.60u wp=0.80u
MP1D X D VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
MN1CK X CK m1 VBN sg13_lv_nmos l=0.13u ng=1 m=nfck w=wck
MN1D m1 D VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wn
MP2D Q X VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
MN2CK Q CK m2 VBN sg13_lv_nmos l=0.13u ng=1 m=nfck w=wck
MN2D m2 X VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wn
.ENDS
