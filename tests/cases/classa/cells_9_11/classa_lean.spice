* test case: the class-A cell of commit e606a2b (9 and 11 source units), read for its sizes only
.subckt classa_lean VDD VSS INP INN OUT EN IBIAS
* EN is left open, since a class-A output has no power-down here

* macslew bias and input stage, unchanged
XBIAS VDD VSS IBIAS VBN VCN VBP VCP VBN2 VBP2 PRE macslew_bias
XIN VDD VSS INP INN VBN VCN VBP VCP NA NA NG NG macslew_input

* output stage
XMP1 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 W=264 L=1 ad=76.56 as=76.56 pd=528.58 ps=528.58 $ 11 bias units, about 110 uA, since 10 units lift 10 pF and cc at only 7.7 V/us at ss_cold
XMN1 OUT NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=44 L=0.5 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ current density of the bottom mirror at its 67.5 uA

* compensation
XCC CC OUT sky130_fd_pr__cap_mim_m3_1 W=36 L=36 $ about 2.6 pF, since 2.2 pF leaves 51.5 deg at ss_cold
XRZ CC NG VSS sky130_fd_pr__res_high_po W=1.41 L=13 $ about 3.2 kohm, zero near the output pole
.ends classa_lean
