.subckt macslew_bias VDD VSS IBIN VBN VCN VBP VCP

* nmos reference
XMB1 IBIN IBIN VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ unit sink, 10 uA at gm/id 14, long l for matching
XRB1 IBIN VBN VSS sky130_fd_pr__res_high_po W=0.35 L=9.7 $ 10 kohm, filters the vbn line with its gate load

* pmos reference, low-voltage cascode
XMB2 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ copies 10 uA into the pmos diode
XMB3 PB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit source, 10 uA at gm/id 14, same density as the top sources
XMB3C VBP VCP PB VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ holds the unit source at the top sources' vsd

* pmos cascode gate
XMB4 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 10 uA
XMB5 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 W=2.2 L=1 ad=0.638 as=0.638 pd=5.38 ps=5.38 $ narrow, so vsg is one vdsat above the sources' vsg

* nmos cascode gate
XMB6 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 10 uA
XMB7 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ narrow lvt, vcn tracks the lvt bottom cascodes plus a vdsat
.ends macslew_bias
