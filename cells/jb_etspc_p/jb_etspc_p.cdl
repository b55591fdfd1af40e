* jb_etspc_p: ETSPC p-stage. The data NMOS pulls Y down while D is high; the clocked PMOS
* (nfck fingers of wck) pulls Y up while CK is low.
* Parameters are the PCell's: wck, nfck (m = fingers in parallel), wd.
.SUBCKT jb_etspc_p D CK Y VDD VSS VBN VNW wck=0.80u nfck=1 wd=0.50u
MD0 Y D VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wd
MCK Y CK VDD VNW sg13_lv_pmos l=0.13u ng=1 m=nfck w=wck
.ENDS
