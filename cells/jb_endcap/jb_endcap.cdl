* jb_endcap: no devices. Rails, bias stripes and wells only.
.SUBCKT jb_endcap VDD VSS VBN VNW
.ENDS
