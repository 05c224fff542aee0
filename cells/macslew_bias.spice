.subckt macslew_bias VDD VSS IBIN VBN VCN VBP VCP VBN2 VBP2 PRE

* nmos reference, unboosted
XMB1 IBIN IBIN VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ unit sink, 10 uA at gm/id 14, long l for matching
XRB1 IBIN VBN2 VSS sky130_fd_pr__res_high_po W=0.35 L=9.7 $ 10 kohm, filters the vbn2 line with its gate load

* pmos reference, unboosted
* The VBP2 diode has no cascode. A cascode gated by VCP stays off until VCP
* has slewed the top cascodes' gates, and VBP2 undershoots by 0.2 V meanwhile.
XMB2 VBP2 VBN2 VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ half unit, two of the reference's four fingers when drawn, 5 uA into the pmos diode
XMB3 VBP2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half unit at 5 uA, the unit's density

* pmos cascode gate
XMB4 VCP VBN2 VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ half unit, 5 uA, sets how fast vcp falls on a wake
XMB5 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 W=2.2 L=2 ad=0.638 as=0.638 pd=5.38 ps=5.38 $ vsg one vdsat above the sources', halved by length since a 1.1 um width moves vcp 50 mV

* nmos cascode gate
XMB6 VCN VBP2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half unit, 5 uA
XMB7 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.55 L=2.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ narrow lvt, vcn tracks the lvt bottom cascodes plus a vdsat, within 15 mV of a 0.6/1 diode at 10 uA

* boosted nmos line, precharged at pre
XMB8 PRE VBP2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half unit, 5 uA into the boosted diode, uncascoded like its reference
XMB9 PRE PRE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ half unit diode, 5 uA plus the precharge current
XRB2 PRE VBN VSS sky130_fd_pr__res_high_po W=0.35 L=9.7 $ 10 kohm, filters the vbn line with its gate load

* boosted pmos line, low-voltage cascode
XMB10 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ half unit copy of vbn, carries the boost into the pmos diode
XMB11 PB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half unit at 5 uA, the unit's density
XMB11C VBP VCP PB VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ holds the half unit at the top sources' vsd
.ends macslew_bias
