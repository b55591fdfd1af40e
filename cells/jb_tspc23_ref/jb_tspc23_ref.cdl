* jb_tspc23_ref: conventional TSPC divide-by-2/3, the reference with the mode gate in the loop
* (the prior art the paper compares with). Hand-written, flat, at transistor level; the layout is
* a hard macro placed and routed by OpenROAD from our cells (jb_dff_neg x2, jb_inv_x1,
* jb_aoi21_x1; cells/jb_tspc23_ref/jb_tspc23_ref.struct.v), so LVS checks the placed cells and
* the routing at once.
*   FF1: D1 -> Q (Q = NOT D1 at the falling edge)    FF2: Q -> QB (QB = NOT Q at the falling edge)
*   NA = NOT Q;  D1 = NOT((MODE AND QB) OR NA)
* So Q' = NOT Q OR (MODE AND QB): MODE = 0 divides by 2, MODE = 1 by 3. The loop passes two
* gates (inverter, AOI21) between a flip-flop's output and its input.
* SUB is the macro's substrate tie (outside the isolated p-wells).
.SUBCKT jb_tspc23_ref CK MODE Q VDD VSS VBN VNW SUB
* FF1 (jb_dff_neg: wck 0.60, wn 0.60, wp 0.80)
MP11D X1 D1 VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=0.80u
MN11CK X1 CK a1 VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=0.60u
MN11D a1 D1 VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=0.60u
MP12CK b1 CK VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=0.60u
MP12X Y1 X1 b1 VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=0.80u
MN12CK Y1 CK VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=0.60u
MP13Y c1 Y1 VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=0.80u
MP13CK Q CK c1 VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=0.60u
MN13Y Q Y1 VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=0.60u
* FF2
MP21D X2 Q VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=0.80u
MN21CK X2 CK a2 VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=0.60u
MN21D a2 Q VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=0.60u
MP22CK b2 CK VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=0.60u
MP22X Y2 X2 b2 VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=0.80u
MN22CK Y2 CK VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=0.60u
MP23Y c2 Y2 VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=0.80u
MP23CK QB CK c2 VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=0.60u
MN23Y QB Y2 VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=0.60u
* inverter (jb_inv_x1: 0.70 / 1.10)
MPNA NA Q VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=1.10u
MNNA NA Q VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=0.70u
* AOI21 (jb_aoi21_x1: 0.70 / 1.10): D1 = NOT((MODE AND QB) OR NA)
MPG1 pm MODE VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=1.10u
MPG2 pm QB VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=1.10u
MPG3 D1 NA pm VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=1.10u
MNG1 D1 MODE m VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=0.70u
MNG2 m QB VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=0.70u
MNG3 D1 NA VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=0.70u
.ENDS
