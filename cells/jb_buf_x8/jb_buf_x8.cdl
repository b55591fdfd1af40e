* jb_buf_x8: buffer, 2-finger input inverter driving an 8-finger output inverter.
.SUBCKT jb_buf_x8 A X VDD VSS VBN VNW
MN10 net1 A VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN11 net1 A VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MP10 net1 A VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MP11 net1 A VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MN20 X net1 VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN21 X net1 VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN22 X net1 VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN23 X net1 VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN24 X net1 VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN25 X net1 VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN26 X net1 VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN27 X net1 VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MP20 X net1 VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MP21 X net1 VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MP22 X net1 VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MP23 X net1 VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MP24 X net1 VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MP25 X net1 VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MP26 X net1 VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MP27 X net1 VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
.ENDS
