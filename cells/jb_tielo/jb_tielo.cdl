* jb_tielo: tie-low. The PMOS diode holds net1 at VDD; the NMOS it turns on drives LO.
.SUBCKT jb_tielo LO VDD VSS VBN VNW
MN0 LO net1 VSS VBN sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP0 net1 net1 VDD VNW sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
.ENDS
