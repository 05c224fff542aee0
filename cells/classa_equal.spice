.subckt classa_equal VDD VSS INP INN OUT EN IBIAS
* EN is left open, since a class-A output has no power-down here

* macslew bias and input stage, unchanged
XBIAS VDD VSS IBIAS VBN VCN VBP VCP VBN2 VBP2 PRE macslew_bias
XIN VDD VSS INP INN VBN VCN VBP VCP NA NA NG NG macslew_input

* output stage
XMP1 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 W=307.44 L=1 ad=89.16 as=89.16 pd=615.5 ps=615.5 $ 12.81 bias units, set between the search's 12 and 13 units (266.3 and 275.3 uA at tt) to Macslew's quiescent current at tt (273.4 to 273.6 uA in make classa)
XMN1 OUT NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=51.24 L=0.5 ad=14.86 as=14.86 pd=103.1 ps=103.1 $ a sixth of the source's width, the density the search keeps

* compensation
XCC CC OUT sky130_fd_pr__cap_mim_m3_1 W=36 L=36 $ about 2.6 pF, the least-current cell's capacitor
XRZ CC NG VSS sky130_fd_pr__res_high_po W=1.41 L=13 $ about 3.2 kohm, zero near the output pole
.ends classa_equal
