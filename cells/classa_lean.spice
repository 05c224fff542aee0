.subckt classa_lean VDD VSS INP INN OUT EN IBIAS
* EN is left open: the class-A amplifier has no power-down

* bias mirror
XMB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ unit sink for the 10 uA from IBIAS, as in the macslew bias block
XMN3 TN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ tail, one unit; 10 uA over 0.3 pF slews the rising edge at four times the limit

* nmos pair
XMN1 PG INP TN VSS sky130_fd_pr__nfet_01v8_lvt W=0.9 L=2 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ nmos so the 0.9 V row and the upper part of the step stay in range at 1.62 V, lvt for the lower part
XMN2 MD INN TN VSS sky130_fd_pr__nfet_01v8_lvt W=0.9 L=2 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 5 uA at gm/id near 7, a low gm so 0.3 pF still gives 8 MHz at fs_hot without losing phase at ff_hot

* mirror load
XMP1 MD MD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.9 L=1 ad=2.001 as=2.001 pd=14.38 ps=14.38 $ lvt so the pair keeps its drain headroom up to VDD-0.4 V
XMP2 PG MD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.9 L=1 ad=2.001 as=2.001 pd=14.38 ps=14.38 $ l = 1 for first-stage gain, mirror pole far above the bandwidth

* output stage
XMP3 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 90 uA at gm/id near 10, l = 0.5 keeps its gate capacitance small
XMN4 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=81 L=2 ad=23.49 as=23.49 pd=162.58 ps=162.58 $ 9 units, 90 uA, the least in half units that pulls 10 pF down at 8 V/us at fs_hot

* compensation
XCC CC OUT sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ 0.3 pF, small so the tail lifts the output gate quickly on the falling edge
XRZ CC PG VSS sky130_fd_pr__res_high_po W=0.69 L=68 $ 32 kohm, near (CL + Cc)/(gm Cc) of XMP3, so the zero cancels the output pole
.ends classa_lean
