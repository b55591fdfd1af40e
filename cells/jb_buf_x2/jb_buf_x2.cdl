* jb_buf_x2: buffer, 1-finger input inverter driving a 2-finger output inverter.
.SUBCKT jb_buf_x2 A X VDD VSS VBN VNW
MN10 net1 A VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MP10 net1 A VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MN20 X net1 VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN21 X net1 VSS VBN sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MP20 X net1 VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
MP21 X net1 VDD VNW sg13_lv_pmos m=1 w=1.10u l=0.13u ng=1
.ENDS
