* jb_tspc_ll: TSPC latch, transparent while CK is low (P-C2MOS stages).
* Each stage: a data PMOS over a clocked PMOS pull-up, a data NMOS pull-down.
* Defaults: wck=0.60 nfck=1 wn=0.60 wp=0.80.
.SUBCKT jb_tspc_ll D CK Q VDD VSS VBN VNW
MP1D m1 D VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
MP1CK0 X CK m1 VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.60u
MN1D X D VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MP2D m2 X VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
MP2CK0 Q CK m2 VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.60u
MN2D Q X VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
.ENDS
