macslew model, slew boost alone, gates held, input difference swept and then ramped through zero
.include @HEADER@
.include @NETLIST@
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

VDD vdd 0 {vdd}
VSS vss 0 0
VEN enb 0 {vdd}

* unit bias lines from kit diodes on 10 uA
IBN vdd vbn2 10u
XBN vbn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
IBP vbp2 0 10u
XBP vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* input difference swept from the levels of the 0.4 V to 1.4 V steps: the
* input held at 1.4 V for a rising output and at 0.4 V for a falling one
VINP inp 0 DC 0.9
VINN inn 0 DC 0.9
VPG pg 0 {vdd-0.45}
VNG ng 0 0.55
XSWEEP vdd vss enb inp inn vbn2 vbp2 pg ng bn bp macslew_boost

* the output side ramped through the input at 50 V/us, each direction
VINPR inpr 0 1.4
VINNR innr 0 PWL(0 0.4 50n 0.4 74n 1.6 200n 1.6)
VPGR pgr 0 {vdd-0.45}
VNGR ngr 0 0.55
XRISE vdd vss enb inpr innr vbn2 vbp2 pgr ngr bnr bpr macslew_boost
VINPF inpf 0 0.4
VINNF innf 0 PWL(0 1.4 50n 1.4 74n 0.2 200n 0.2)
VPGF pgf 0 {vdd-0.45}
VNGF ngf 0 0.55
XFALL vdd vss enb inpf innf vbn2 vbp2 pgf ngf bnf bpf macslew_boost

.control
set num_threads=1

* rising side, inp at 1.4 V and inn swept up to it; falling side, inp at
* 0.4 V; the gates held where they stand while the output slews that way
op
let gate_rise = v(vdd) - 0.9
let gate_fall = v(vdd) - 0.3
set pg_rise = "$&gate_rise"
set pg_fall = "$&gate_fall"
destroy all
set wr_singlescale
set wr_vecnames

alter vinp dc = 1.4
alter vpg dc = $pg_rise
alter vng dc = 0.35
dc vinn 0.4 1.4 0.01
let error = 1.4 - v(inn)
let ipg = -i(vpg)*1e6
let ing = -i(vng)*1e6
wrdata boost_sweep_1.4.txt error ipg ing
destroy all

alter vinp dc = 0.4
alter vpg dc = $pg_fall
alter vng dc = 1.0
dc vinn 0.4 1.4 0.01
let error = 0.4 - v(inn)
let ipg = -i(vpg)*1e6
let ing = -i(vng)*1e6
wrdata boost_sweep_0.4.txt error ipg ing
destroy all

save i(vpgr) i(vpgf)
tran 0.05n 200n
wrdata boost_ramp.txt i(vpgr) i(vpgf)
.endc

.end
