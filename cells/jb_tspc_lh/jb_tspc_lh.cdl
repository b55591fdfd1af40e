* jb_tspc_lh: TSPC latch, transparent while CK is high (N-C2MOS stages).
* Stage 1: X = NOT D, stage 2: Q = NOT X; each stage a data PMOS pull-up and a
* clocked NMOS over a data NMOS pull-down. Defaults: wck=0.60 nfck=1 wn=0.60 wp=0.80.
.SUBCKT jb_tspc_lh D CK Q VDD VSS VBN VNW
MP1D X D VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
MN1CK0 X CK m1 VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MN1D m1 D VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MP2D Q X VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
MN2CK0 Q CK m2 VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MN2D m2 X VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
.ENDS
