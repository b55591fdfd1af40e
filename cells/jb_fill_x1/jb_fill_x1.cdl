* jb_fill_x1: no devices. Rails, bias stripes and wells only.
.SUBCKT jb_fill_x1 VDD VSS VBN VNW
.ENDS
