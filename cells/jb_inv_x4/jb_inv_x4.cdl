* jb_inv_x4: inverter, four fingers. Hand-written, not extracted.
.SUBCKT jb_inv_x4 A Y VDD VSS VBN VNW
MN0 Y A VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN1 Y A VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN2 Y A VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN3 Y A VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MP0 Y A VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MP1 Y A VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MP2 Y A VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MP3 Y A VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
.ENDS
