* jb_imp_latch: latch computing material implication, transparent while CK is low:
* Q = A IMP B = (NOT A) OR B (paper Table I); holds while CK is high.
* A and B are not interchangeable: B is inverted first (BN), then
* stage 1: X = NAND(A, BN) = A IMP B, pulled up through the clocked PMOS MP1CK0;
* stage 2: Y = NOT X through the clocked PMOS MP2CK0; Q = NOT Y.
* Defaults: wck=0.60 nfck=1 wn=0.60 wp=0.80.
.SUBCKT jb_imp_latch A B CK Q VDD VSS VBN VNW
MNB BN B VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MPB BN B VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
MP1CK0 p1 CK VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.60u
MP1A X A p1 VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
MP1BN X BN p1 VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
MN1A X A n1 VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MN1BN n1 BN VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MP2X p2 X VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
MP2CK0 Y CK p2 VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.60u
MN2X Y X VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MNQ Q Y VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.60u
MPQ Q Y VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
.ENDS
