.subckt macslew_classab VDD VSS ENI VBN VBP VFP VFN PA NA PG NG OUT

* floating current source
XMP1 XA VFP PA PA sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ copy of XMP2, well on its source like it
XMN1 PA VFN XA VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMN2
XMS1 XA ENI NA VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ series switch, opens in power-down, 2 to 16 mV when on

* floating class-ab control
XMP2 XG VFP PG PG sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ short, wide and in its own well for a low vsg, so vfp clears its sink at sf_cold
XMN2 PG VFN XG VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ density of XMN4, 13 to 29 uA of the 45 uA branch
XMS2 XG ENI NG VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ series switch, opens in power-down, 2 to 12 mV when on

* vfp stack
XMP3 YP YP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.53 L=0.5 ad=1.894 as=1.894 pd=13.64 ps=13.64 $ 15 uA, width sets the output pmos quiescent current
XMP4 VFP VFP YP YP sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ density and well of XMP2
XMN3 VFP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=13.5 L=2 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ 1.5 units, 14 uA with 80 mV to spare at sf_cold

* vfn stack
XMP5 VFN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 15 uA, 1.5 units
XMN4 VFN VFN YN VSS sky130_fd_pr__nfet_01v8_lvt W=2.67 L=0.5 ad=0.774 as=0.774 pd=5.92 ps=5.92 $ 15 uA at the density of XMN2
XMN5 YN YN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8.17 L=0.5 ad=2.369 as=2.369 pd=16.92 ps=16.92 $ 15 uA, width sets the output nmos quiescent current

* output pair
XMP6 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ about 250 uA quiescent at tt, density keeps vsg near 0.4 V at fs_hot
XMN6 OUT NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ matches the pmos current, wide for a low vdsat at a 0.2 V output
.ends macslew_classab
