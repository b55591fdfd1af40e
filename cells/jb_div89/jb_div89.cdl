* jb_div89: the digital part of the divide-by-8/9 around the IMP prescaler (hand-written; the
* cells' own hand CDLs are appended by the flow). The layout is a hard macro placed and routed by
* OpenROAD from our cells (jb_div89.struct.v). The clock-offset shifter is outside: CKP in,
* MODE and MB out.
*   P: prescaler on CKP -> pq;  D1: prescaler on pq (its divide-by-2 mode) -> q2;  q2b = NOT q2
*   q2k = NOT q2 (D2's own clock inverter);  D2: Moebius divide-by-2 on q2k -> Q
*   MC3 = NOT (NOT (MC AND Q));  MB0 = NOT (MC3 AND q2b);  two inverters;  MODE = NOT MB0;  MB = NOT MODE
* SUB is the macro's substrate tie (outside the isolated p-wells).
.SUBCKT jb_div89 CKP MC Q MODE MB VDD VSS VBN VNW SUB
XP CKP pq VDD VSS VBN VNW jb_prescaler23
XD1 pq q2 VDD VSS VBN VNW jb_prescaler23
XIQ q2 q2b VDD VSS VBN VNW jb_inv_x1
XIK q2 q2k VDD VSS VBN VNW jb_inv_x1
XD2 q2k Q VDD VSS VBN VNW jb_mobius_div2
XLO lo VDD VSS VBN VNW jb_tielo
XA0 MC Q lo nb VDD VSS VBN VNW jb_aoi21_x1
XI0 nb mc3 VDD VSS VBN VNW jb_inv_x1
XA mc3 q2b lo mb0 VDD VSS VBN VNW jb_aoi21_x1
XDA mb0 de VDD VSS VBN VNW jb_inv_x1
XDB de dd VDD VSS VBN VNW jb_inv_x1
XI1 dd MODE VDD VSS VBN VNW jb_inv_x1
XI2 MODE MB VDD VSS VBN VNW jb_inv_x4
.ENDS
