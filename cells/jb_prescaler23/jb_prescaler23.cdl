* jb_prescaler23: divide-by-2/3 prescaler of three ETSPC stages in a loop (n, p, n), as the
* paper's two-latch flip-flop whose clock drives two NMOS gates and one PMOS gate:
*   stage 1 (n): data PMOS (gate Q) pulls X up, clocked NMOS pulls X down
*   stage 2 (p): clocked PMOS pulls A up, data NMOS (gate X) pulls A down
*   stage 3 (n): data PMOS (gate A) pulls Q up, clocked NMOS pulls Q down
* Divides by 2 at the nominal clock DC offset and by 3 when the offset is shifted down.
* The two latches of the paper's flip-flop: latch 1 = stage 1 (clocked NMOS, node X);
* latch 2 = stages 2 and 3, the IMP latch, whose two data inputs are the gate of MN2D (the
* latch input X) and the gate of MP3D (its inner node A). Swapping them breaks division by 3
* (tests/test_prescaler.py). Measured windows, bands and power: reports/prescaler23.md.
* Parameters: wckn, wckp (clocked), wdn, wdp (data).
.SUBCKT jb_prescaler23 CK Q VDD VSS VBN VNW wckn=0.80u wckp=1.20u wdn=0.80u wdp=1.20u
MP1D X Q VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wdp
MN1CK X CK VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wckn
MP2CK A CK VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wckp
MN2D A X VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wdn
MP3D Q A VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=wdp
MN3CK Q CK VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=wckn
.ENDS
