.subckt classa_equal VDD VSS INP INN OUT EN IBIAS
* EN is left open: the class-A amplifier has no power-down

* bias mirror
XMB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ unit sink for the 10 uA from IBIAS, as in the macslew bias block
XMN3 TN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=63 L=2 ad=18.27 as=18.27 pd=126.58 ps=126.58 $ tail, 7 units; the rising edge needs only Cc times the slew rate

* nmos pair
XMN1 PG INP TN VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ nmos so the 0.9 V row and the upper part of the step stay in range at 1.62 V, lvt for the lower part
XMN2 MD INN TN VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 35 uA at gm/id near 9, short and wide so the tail keeps its current down to 0.7 V

* mirror load
XMP1 MD MD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=48.3 L=1 ad=14.007 as=14.007 pd=97.18 ps=97.18 $ lvt so the pair keeps its drain headroom up to VDD-0.4 V
XMP2 PG MD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=48.3 L=1 ad=14.007 as=14.007 pd=97.18 ps=97.18 $ l = 1 for first-stage gain, mirror pole far above the bandwidth

* output stage
XMP3 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=268 L=0.5 ad=77.72 as=77.72 pd=536.58 ps=536.58 $ 400 uA at gm/id near 10, l = 0.5 keeps its gate capacitance near Cc
XMN4 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=360 L=2 ad=104.4 as=104.4 pd=720.58 ps=720.58 $ 40 units, most of the current, since only this sink pulls 10 pF down

* compensation
XCC CC OUT sky130_fd_pr__cap_mim_m3_1 W=24 L=24 $ 1.17 pF, the 70 uA tail over it slews the rising edge at 70 V/us or more
XRZ CC PG VSS sky130_fd_pr__res_high_po W=1.41 L=12 $ about 3 kohm, a little above (CL + Cc)/(gm Cc) of XMP3, so the zero sits near the output pole
.ends classa_equal
