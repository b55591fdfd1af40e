* jb_div45: the digital part of the divide-by-4/5 around the IMP prescaler (hand-written; the
* cells' own hand CDLs are appended by the flow). The layout is a hard macro placed and routed by
* OpenROAD from our cells (jb_div45.struct.v). The clock-offset shifter (jb_clkmode with a step
* capacitor from MB to CKP) is outside: CKP in, MODE and MB out.
*   P: prescaler on CKP -> pq;  D1: prescaler on pq (its divide-by-2 mode) -> Q
*   QB = NOT Q;  MB0 = NOT (MC AND QB);  two inverters;  MODE = NOT MB0;  MB = NOT MODE
* SUB is the macro's substrate tie (outside the isolated p-wells).
.SUBCKT jb_div45 CKP MC Q MODE MB VDD VSS VBN VNW SUB
XP CKP pq VDD VSS VBN VNW jb_prescaler23
XD1 pq Q VDD VSS VBN VNW jb_prescaler23
XIQ Q qb VDD VSS VBN VNW jb_inv_x1
XLO lo VDD VSS VBN VNW jb_tielo
XA MC qb lo mb0 VDD VSS VBN VNW jb_aoi21_x1
XDA mb0 de VDD VSS VBN VNW jb_inv_x1
XDB de dd VDD VSS VBN VNW jb_inv_x1
XI1 dd MODE VDD VSS VBN VNW jb_inv_x1
XI2 MODE MB VDD VSS VBN VNW jb_inv_x4
.ENDS
