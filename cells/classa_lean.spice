.subckt classa_lean VDD VSS INP INN OUT EN IBIAS
* EN is left open, since a class-A output has no power-down here

* macslew bias and input stage, unchanged
XBIAS VDD VSS IBIAS VBN VCN VBP VCP VBN2 VBP2 PRE macslew_bias
XIN VDD VSS INP INN VBN VCN VBP VCP NA NA NG NG macslew_input

* output stage
XMP1 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 W=312 L=1 ad=90.48 as=90.48 pd=624.6 ps=624.6 $ 13 bias units, the fewest with which make classa's search meets every locked row (12 units lift 10 pF at 7.4 V/us at ss_cold)
XMN1 OUT NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=52 L=0.5 ad=15.08 as=15.08 pd=104.6 ps=104.6 $ a sixth of the source's width, the density the search keeps

* compensation
XCC CC OUT sky130_fd_pr__cap_mim_m3_1 W=36 L=36 $ about 2.6 pF; the search's 33 um side with 14 um of resistor left 48.2 deg at ss_cold
XRZ CC NG VSS sky130_fd_pr__res_high_po W=1.41 L=13 $ about 3.2 kohm, zero near the output pole
.ends classa_lean
