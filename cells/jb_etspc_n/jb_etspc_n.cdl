* jb_etspc_n: ETSPC n-stage. Data PMOS pulls Y up while D is low; the clocked NMOS
* (wck, nfck fingers) pulls Y down while CK is high and wins the ratio.
* NMOS body VBN (isolated p-well), PMOS body VNW. Defaults: wck=0.80 nfck=1 wd=0.50.
.SUBCKT jb_etspc_n D CK Y VDD VSS VBN VNW
MD0 Y D VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.50u
MCK0 Y CK VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.80u
.ENDS
