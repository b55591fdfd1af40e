* Transistor-level check of the hand CDL of jb_dff_neg, jb_mobius_div2 and jb_imp_latch
* (kit models, TT, 27 C, 1.2 V). Clock 500 MHz; samples 0.3 ns after each falling edge.
.lib cornerMOSlv.lib mos_tt
.temp 27
.include jb_dff_neg.sp
.include jb_mobius_div2.sp
.include jb_imp_latch.sp
VDD vdd 0 1.2
VCK ck 0 PULSE(0 1.2 0.5n 50p 50p 0.95n 2n)
VD d 0 PULSE(0 1.2 1.3n 50p 50p 3.9n 8n)
VA a 0 PULSE(0 1.2 0.2n 50p 50p 3.95n 8n)
VB b 0 PULSE(0 1.2 0.2n 50p 50p 7.95n 16n)
XF d ck qn vdd 0 0 vdd jb_dff_neg
XM ck qm vdd 0 0 vdd jb_mobius_div2
XI a b ck qi vdd 0 0 vdd jb_imp_latch
CL1 qn 0 2f
CL2 qm 0 2f
CL3 qi 0 2f
.tran 10p 33n
.control
run
foreach tt 1.8n 3.8n 5.8n 7.8n 9.8n 11.8n 13.8n 15.8n 17.8n 19.8n 21.8n 23.8n 25.8n 27.8n 29.8n 31.8n
  meas tran s_d find v(d) at=$tt
  meas tran s_qn find v(qn) at=$tt
  meas tran s_qm find v(qm) at=$tt
  meas tran s_a find v(a) at=$tt
  meas tran s_b find v(b) at=$tt
  meas tran s_qi find v(qi) at=$tt
end
.endc
.end
