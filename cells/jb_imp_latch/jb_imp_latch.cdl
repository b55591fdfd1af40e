* jb_imp_latch: latch computing material implication, transparent while CK is low:
* Q = A IMP B = (NOT A) OR B (paper Table I); holds while CK is high.
* A and B are not interchangeable: B is inverted first (BN), then
* stage 1: X = NAND(A, BN) = A IMP B, pulled up through a clocked PMOS in each branch
*          (MP1CK over MP1A, MP1CKB over MP1BN: no shared p1 node to route, so pin A
*          stays reachable by a block router);
* stage 2: Y = NOT X through the clocked PMOS MP2CK; Q = NOT Y.
* Parameters: wck, nfck, wn, wp.
.SUBCKT jb_imp_latch A B CK Q VDD VSS VBN VNW wck=0.60u nfck=1 wn=0.60u wp=0.80u
MNB BN B VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wn
MPB BN B VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
MP1CK p1 CK VDD VNW sg13_lv_pmos l=0.13u ng=1 m=nfck w=wck
MP1A X A p1 VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
MP1CKB p1b CK VDD VNW sg13_lv_pmos l=0.13u ng=1 m=nfck w=wck
MP1BN X BN p1b VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
MN1A X A n1 VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wn
MN1BN n1 BN VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wn
MP2X p2 X VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
MP2CK Y CK p2 VNW sg13_lv_pmos l=0.13u ng=1 m=nfck w=wck
MN2X Y X VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wn
MNQ Q Y VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wn
MPQ Q Y VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wp
.ENDS
