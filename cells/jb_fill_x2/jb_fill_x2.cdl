* jb_fill_x2: no devices. Rails, bias stripes and wells only.
.SUBCKT jb_fill_x2 VDD VSS VBN VNW
.ENDS
