.subckt macslew_classab VDD VSS ENI VBN VBP VFP VFN PA NA PG NG OUT

* floating current source
XMP1 XA VFP PA PA sky130_fd_pr__pfet_01v8_lvt W=43 L=0.35 ad=12.47 as=12.47 pd=86.58 ps=86.58 $ copy of XMP2, well on its source like it
XMN1 PA VFN XA VSS sky130_fd_pr__nfet_01v8_lvt W=2.9 L=0.5 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ copy of XMN2
XMS1 XA ENI NA VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ series switch, opens in power-down, 1.5 to 10 mV when on

* floating class-ab control
XMP2 XG VFP PG PG sky130_fd_pr__pfet_01v8_lvt W=43 L=0.35 ad=12.47 as=12.47 pd=86.58 ps=86.58 $ short, wide and in its own well for a low vsg, at 0.72 of the first version's width for the 32.5 uA branch
XMN2 PG VFN XG VSS sky130_fd_pr__nfet_01v8_lvt W=2.9 L=0.5 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ density of XMN4, 12 to 23 uA of the branch
XMS2 XG ENI NG VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ series switch, opens in power-down, 1.5 to 8 mV when on

* vfp stack
XMP3 YP YP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, width sets the output pmos quiescent current
XMP4 VFP VFP YP YP sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ density and well of XMP2
XMN3 VFP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ half a unit on the unboosted line, 5 uA with a small vdsat for vfp headroom at sf_cold

* vfn stack
XMP5 VFN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 5 uA, half a unit on the unboosted line
XMN4 VFN VFN YN VSS sky130_fd_pr__nfet_01v8_lvt W=0.9 L=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 5 uA at the density of XMN2
XMN5 YN YN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, width sets the output nmos quiescent current

* output pair
XMP6 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ about 100 uA quiescent at tt, the first version's density keeps vsg near 0.4 V at fs_hot
XMN6 OUT NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=33 L=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ matches the pmos current at the density of XMN5
.ends macslew_classab
