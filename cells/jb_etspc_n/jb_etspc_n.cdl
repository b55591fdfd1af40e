* jb_etspc_n: ETSPC n-stage. The data PMOS pulls Y up while D is low; the clocked NMOS
* (nfck fingers of wck) pulls Y down while CK is high and is sized to win the ratio.
* NMOS body VBN (isolated p-well), PMOS body VNW.
* Parameters are the PCell's: wck, nfck (m = fingers in parallel), wd.
.SUBCKT jb_etspc_n D CK Y VDD VSS VBN VNW wck=0.80u nfck=1 wd=0.50u
MD0 Y D VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wd
MCK Y CK VSS VBN sg13_lv_nmos l=0.13u ng=1 m=nfck w=wck
.ENDS
