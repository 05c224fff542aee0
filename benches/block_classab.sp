macslew_classab alone, 45 uA through each floating branch, out held at mid supply
.include cells/macslew_classab.spice

VDD vdd 0 {vdd}
VAB vdd vab 0
VOUT out 0 {vdd/2}

* floating source between a 45 uA source and the bottom cascode's source node
IPA vdd pa 45u
VNA na 0 0.4

* floating control: the sink follows the output current, so the output pair settles on its quiescent current
IPG vdd pg 45u
ING ng 0 45u
FNG ng 0 VOUT -1

* 10 uA diodes for the stack bias
IBN vdd vbn 10u
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
IBP vbp 0 10u
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

XDUT vab 0 vdd vbn vbp vfp vfn pa na pg ng out macslew_classab

.control
set num_threads=1
op
let idd_ua = 1e6 * i(vab)
let vpg_v = v(pg)
print idd_ua vpg_v
.endc
.end
