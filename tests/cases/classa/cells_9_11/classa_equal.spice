* test case: the class-A cell of commit e606a2b (9 and 11 source units), read for its sizes only
.subckt classa_equal VDD VSS INP INN OUT EN IBIAS
* EN is left open, since a class-A output has no power-down here

* macslew bias and input stage, unchanged
XBIAS VDD VSS IBIAS VBN VCN VBP VCP VBN2 VBP2 PRE macslew_bias
XIN VDD VSS INP INN VBN VCN VBP VCP NA NA NG NG macslew_input

* output stage
XMP1 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 W=216 L=1 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ 9 bias units, about 90 uA, for about 300 uA in all at tt
XMN1 OUT NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=36 L=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ current density of the bottom mirror at its 67.5 uA

* compensation
XCC CC OUT sky130_fd_pr__cap_mim_m3_1 W=36 L=36 $ about 2.6 pF, since 2.2 pF leaves 53 deg at ff_hot
XRZ CC NG VSS sky130_fd_pr__res_high_po W=1.41 L=13 $ about 3.2 kohm, zero near the output pole
.ends classa_equal
