* jb_tiehi: tie-high. The NMOS diode holds net1 at VSS; the PMOS it turns on drives HI.
.SUBCKT jb_tiehi HI VDD VSS VBN VNW
MN0 net1 net1 VSS VBN sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP0 HI net1 VDD VNW sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
.ENDS
