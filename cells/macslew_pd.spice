.subckt macslew_pd VDD VSS EN ENI IBIAS IBIN VBN VCN VBP VCP VFP VFN PG NG NA

* enable buffer
XMN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMP1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
XMN2 ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch and clamp gates
XMP2 ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the switch and clamp gates

* precharge one-shot
XMP3 DL ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starved pull-up, about 1 uA into the delay capacitor
XMN3 DL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the delay node while asleep
XCD DL VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, about 200 ns with XMP3
XMN4 DLB DL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMP4 DLB DL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
XMN5 PREB ENI NX VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand of eni and the delayed low
XMN6 NX DLB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand of eni and the delayed low
XMP5 PREB ENI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand of eni and the delayed low
XMP6 PREB DLB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand of eni and the delayed low

* bias input switch and precharge boost
XMN7 IBIAS ENI IBIN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes 10 uA with a small drop
XMP7 IBIN PREB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 30 uA extra into the reference while preb is low

* clamps to vss
XMN8 IBIN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt, leaks well under 1 nA when off
XMN9 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp
XMN10 VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp
XMN11 VFN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp
XMN12 NG ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ svt clamp, discharges the nmos miller capacitor
XMN13 NA ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp

* clamps to vdd
XMP8 VBP ENI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp
XMP9 VCP ENI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp
XMP10 VFP ENI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp
XMP11 PG ENI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ svt clamp, charges the pmos miller capacitor
.ends macslew_pd
