* jb_tap: no devices. Rails, bias stripes and wells only; its ptap ties VBN to the isolated p-well and its ntap ties VNW to the NWell (plain connections, not devices).
.SUBCKT jb_tap VDD VSS VBN VNW
.ENDS
