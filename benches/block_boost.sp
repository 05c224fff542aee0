macslew_boost alone, gates held at their quiescent levels, error swept about a common mode
VDD vdd 0 {vdd}
VBB vbb 0 {vdd}
VEN enb 0 {vdd}

* output gates held at their quiescent levels
VPG pg 0 {vdd-0.45}
VNG ng 0 0.55

* 10 uA kit diodes on their own supply for the unboosted lines
IBN vbb vbn2 10u
XBN vbn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
IBP vbp2 0 10u
XBP vbp2 vbp2 vbb vbb sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* inp = inn + error; the ramps cross zero at 60 ns (rising) and 180 ns (falling), 50 V/us
VINN inn 0 DC {vicm} PWL(0 0.4 40n 0.4 64n 1.6 100n 1.6 110n 1.4 160n 1.4 184n 0.2 220n 0.2)
VERR inp inn DC 0 PWL(0 1 40n 1 64n -0.2 100n -0.2 110n -1 160n -1 184n 0.2 220n 0.2)

XDUT vdd 0 enb inp inn vbn2 vbp2 pg ng bn bp macslew_boost

.control
set num_threads=1

* error sweep at the common mode vicm, before any source is altered;
* positive current is sourced into the gate
dc VERR -0.7 0.7 0.002
let sink_pg = -i(VPG)
let source_pg = i(VPG)
meas dc vdz_rise WHEN sink_pg=1e-6 RISE=1
meas dc vdz_fall WHEN source_pg=1e-6 FALL=LAST
let vdz_rise_mv = 1000*vdz_rise
let vdz_fall_mv = -1000*vdz_fall
let gm_pg = abs(deriv(i(VPG)))
let gm_ng = abs(deriv(i(VNG)))
let gm_max_us = 1e6*max(vecmax(gm_pg), vecmax(gm_ng))
echo "vdz_rise_mv = $&vdz_rise_mv"
echo "vdz_fall_mv = $&vdz_fall_mv"
echo "gm_max_us = $&gm_max_us"

* rest, inp = inn over the common-mode range
op
let top = v(vdd) - 0.2
dc VINN 0.2 $&top 0.01
let rest_pg_na = 1e9*vecmax(abs(i(VPG)))
let rest_ng_na = 1e9*vecmax(abs(i(VNG)))
let idd_ua = 1e6*vecmax(-i(VDD))
echo "rest_pg_na = $&rest_pg_na"
echo "rest_ng_na = $&rest_ng_na"
echo "idd_ua = $&idd_ua"

* boost at a 1 V error, rising from 0.4 V and falling from 1.4 V
alter VINN dc=0.4
alter VERR dc=1
op
let ib_rise_ua = -1e6*i(VPG)
let ib_rise_ng_ua = -1e6*i(VNG)
echo "ib_rise_ua = $&ib_rise_ua"
echo "ib_rise_ng_ua = $&ib_rise_ng_ua"
alter VINN dc=1.4
alter VERR dc=-1
op
let ib_fall_ua = 1e6*i(VPG)
let ib_fall_ng_ua = 1e6*i(VNG)
echo "ib_fall_ua = $&ib_fall_ua"
echo "ib_fall_ng_ua = $&ib_fall_ng_ua"

* charge left after the error crosses zero, 100 V/us ramps
tran 0.02n 220n
let sink_pg = (abs(i(VPG)) - i(VPG))/2
let sink_ng = (abs(i(VNG)) - i(VNG))/2
let source_pg = (abs(i(VPG)) + i(VPG))/2
let source_ng = (abs(i(VNG)) + i(VNG))/2
meas tran qr_pg INTEG sink_pg FROM=60n TO=110n
meas tran qr_ng INTEG sink_ng FROM=60n TO=110n
meas tran qf_pg INTEG source_pg FROM=180n TO=220n
meas tran qf_ng INTEG source_ng FROM=180n TO=220n
let charge_rise_fc = 1e15*max(qr_pg, qr_ng)
let charge_fall_fc = 1e15*max(qf_pg, qf_ng)
echo "charge_rise_fc = $&charge_rise_fc"
echo "charge_fall_fc = $&charge_fall_fc"
.endc

.param vdd=1.8
.param vicm=0.9
.end
