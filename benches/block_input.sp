macslew_input alone, bias lines from kit diodes on 10 uA, PA on NA and PG, NG held at their quiescent voltages
.param vcm={vdd/2}
X1 vdd 0 inp inn vbn vcn vbp vcp pa na pg ng macslew_input
V1 vdd 0 {vdd}
VINP inp step {vcm}
VSTEP step 0 0
VINN inn 0 {vcm}

* bias lines as the bias block makes them, its references in fingers as it draws them
I1 vdd vbn 10u
XB1a vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2.25 L=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XB1b vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2.25 L=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XB1c vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2.25 L=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XB1d vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2.25 L=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
I2 vbp 0 10u
XB2a vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2b vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2c vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2d vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2e vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2f vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2g vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2h vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
I3 vcp 0 10u
XB3 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=1 ad=0.638 as=0.638 pd=5.38 ps=5.38
I4 vdd vcn 10u
XB4 vcn vcn 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.6 L=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* the floating source between PA and NA, and the class-ab gates
VPA pa na 0.59
VPG pg 0 {vdd-0.63}
VNG ng 0 0.58

.control
set num_threads=1
dc VSTEP -1m 1m 1m
let ipg = i(VPG)
let ing = -i(VNG)
let i_pg_ua = 1e6*ipg[1]
let i_ng_ua = 1e6*ing[1]
let gm_us = 1e6*((ing[2] - ing[0]) - (ipg[2] - ipg[0]))/2m
print i_pg_ua i_ng_ua gm_us
.endc
.end
