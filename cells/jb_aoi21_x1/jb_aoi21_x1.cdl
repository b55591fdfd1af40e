* jb_aoi21_x1: and-or-invert, Y = NOT((A1 AND A2) OR B). Hand-written, not extracted.
* Pull-down: A1 and A2 in series, B beside them. Pull-up: A1 | A2 in parallel, then B.
* The mode gate of the reference TSPC divide-by-2/3 (jb_tspc23_ref).
.SUBCKT jb_aoi21_x1 A1 A2 B Y VDD VSS VBN VNW
MNA1 Y A1 m VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MNA2 m A2 VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MNB Y B VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MPA1 pm A1 VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MPA2 pm A2 VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MPB Y B pm VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
.ENDS
