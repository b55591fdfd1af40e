* jb_etspc_p: ETSPC p-stage. Data NMOS pulls Y down while D is high; the clocked PMOS
* (wck, nfck fingers) pulls Y up while CK is low. Defaults: wck=0.80 nfck=1 wd=0.50.
.SUBCKT jb_etspc_p D CK Y VDD VSS VBN VNW
MD0 Y D VSS VBN sg13_lv_nmos m=1 l=0.13u ng=1 w=0.50u
MCK0 Y CK VDD VNW sg13_lv_pmos m=1 l=0.13u ng=1 w=0.80u
.ENDS
