.subckt macslew_input VDD VSS INP INN VBN VCN VBP VCP PA NA PG NG

* nmos pair
XMN1 FR INP TN VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 22.5 uA, wide for offset and noise, lvt for headroom at ss_cold
XMN2 FL INN TN VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMN1
XMN3 TN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=40.5 L=2 ad=11.745 as=11.745 pd=81.58 ps=81.58 $ itn = 45 uA, 4.5 units

* pmos pair
XMP1 BR INP TP TP sky130_fd_pr__pfet_01v8_lvt W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 22.5 uA, wide for offset and noise, bulk on the tail against body effect
XMP2 BL INN TP TP sky130_fd_pr__pfet_01v8_lvt W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matched to XMP1
XMP3 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=108 L=1 ad=31.32 as=31.32 pd=216.58 ps=216.58 $ itp = 45 uA, 4.5 units

* top summing sources and cascodes
XMP4 FL VBP VDD VDD sky130_fd_pr__pfet_01v8 W=132 L=1 ad=38.28 as=38.28 pd=264.58 ps=264.58 $ itop = 55 uA, 5.5 units, 10 uA above itn so the bottom mirror keeps current on a fall; large area for offset
XMP5 FR VBP VDD VDD sky130_fd_pr__pfet_01v8 W=132 L=1 ad=38.28 as=38.28 pd=264.58 ps=264.58 $ matched to XMP4
XMP6 PA VCP FL VDD sky130_fd_pr__pfet_01v8 W=122 L=1 ad=35.38 as=35.38 pd=244.58 ps=244.58 $ cascode, l = 1 for output resistance at ff_hot
XMP7 PG VCP FR VDD sky130_fd_pr__pfet_01v8 W=122 L=1 ad=35.38 as=35.38 pd=244.58 ps=244.58 $ matched to XMP6

* bottom mirror, lvt at the output nmos density so na sits at ng
XMN4 BL NA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=33 L=0.75 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ at the output nmos density so na sits at ng, l = 0.75 for matching
XMN5 BR NA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=33 L=0.75 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ matched to XMN4
XMN6 NA VCN BL VSS sky130_fd_pr__nfet_01v8_lvt W=26.4 L=1 ad=7.656 as=7.656 pd=53.38 ps=53.38 $ cascode, l = 1 for output resistance, diode taken at its drain
XMN7 NG VCN BR VSS sky130_fd_pr__nfet_01v8_lvt W=26.4 L=1 ad=7.656 as=7.656 pd=53.38 ps=53.38 $ matched to XMN6
.ends macslew_input
