.subckt macslew_pd VDD VSS EN ENI ENB IBIAS IBIN PRE VBN VCN VBP VCP VBN2 VBP2 VFP VFN PG NG NA BN BP

* enable buffer
XMN1 DISABLE EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMP1 DISABLE EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
XMN2 ENS DISABLE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only the bias input switch
XMP2 ENS DISABLE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives only the bias input switch

* bias detector
* A copy of the reference diode pulls DET low against a weak pull-up while the
* bias current flows, so a missing or late bias holds the core in power-down.
XMN14 DET IBIN VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ half the reference, 5 uA against the pull-up
XMP12 DET DISABLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, well under 5 uA at every corner
XMN15 DET DISABLE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds det low while asleep

* core enable, eni = en and bias present
XMP13 ENX DISABLE VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nor, series pmos twice the inverter width
XMP14 ENI DET ENX VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nor, series pmos twice the inverter width
XMN16 ENI DISABLE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor
XMN17 ENI DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor
XMN18 ENIB ENI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the vss clamps
XMP15 ENIB ENI VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the vss clamps

* precharge one-shot, started by eni
XMP3 DL ENIB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starved pull-up, 0.7 to 2.2 uA into the delay capacitor
XMN3 DL ENIB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the delay node in a few ns, so a 20 ns low on en restarts the one-shot
XCD DL VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, a one-shot of 90 to 260 ns with XMP3
XMN4 DLB DL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMP4 DLB DL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
XMN5 PREB ENI NX VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand of eni and the delayed low
XMN6 NX DLB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand of eni and the delayed low
XMP5 PREB ENI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand of eni and the delayed low
XMP6 PREB DLB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand of eni and the delayed low

* boost enable, eni and the one-shot ended
XMP16 ENY ENIB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, l = 0.5 for a low leakage asleep
XMP17 ENB DLB ENY VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, l = 0.5 for a low leakage asleep
XMN19 ENB ENIB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor, drops enb with eni
XMN20 ENB DLB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor, holds enb low while the one-shot runs
XMN21 BOOSTOFF ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the bn clamp, l = 0.5 for a low leakage asleep
XMP18 BOOSTOFF ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the bn clamp

* bias input switch and precharge boost
XMN7 IBIAS ENS IBIN VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide lvt, a few mV at 10 uA with its source at the reference diode
XMP7 PRE PREB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 7 to 24 uA into the 5 uA boosted diode while preb is low, so vbn and vbp run 2.4 to 5.6 times their current

* clamps to vss
XMN8 IBIN DISABLE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follows en alone, so the detector can see the bias arrive
XMN22 VBN2 DISABLE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follows en alone, on eni it would sink the arriving bias through the filter resistor
XMN9 VBN ENIB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp
XMN10 VCN ENIB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp
XMN11 VFN ENIB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp
XMN12 NG ENIB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ svt clamp, discharges the nmos miller capacitor
XMN13 NA ENIB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp
XMN23 BN BOOSTOFF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp, holds the boost off until enb

* clamps to vdd
XMP8 VBP ENI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp
XMP9 VCP ENI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp
XMP19 VBP2 ENI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp, on eni like vbp since the detector does not use vbp2
XMP10 VFP ENI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp
XMP11 PG ENI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ svt clamp, charges the pmos miller capacitor
XMP20 BP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ svt clamp, holds the boost off until enb
.ends macslew_pd
