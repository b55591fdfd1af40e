* jb_fill_x4: no devices. Rails, bias stripes and wells only.
.SUBCKT jb_fill_x4 VDD VSS VBN VNW
.ENDS
