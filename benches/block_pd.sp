macslew_pd alone, 10 uA into IBIAS from a pmos mirror, EN rising after a power-down spell, and a quick re-enable and a fall of EN on a second copy
VDD vdd 0 {vdd}
VDD2 vdd2 0 {vdd}
VBB vbb 0 {vdd}

* 10 uA for each copy from a kit pmos mirror on the bench supply
IREF bref 0 10u
XQ1 bref bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ2 ibias bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ3 ibias2 bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* the reference diodes that the switch feeds and the boosted half-unit diodes that the precharge feeds
XREF ibin ibin 0 0 sky130_fd_pr__nfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
VPRE pre prd 0
XPRE prd pre 0 0 sky130_fd_pr__nfet_01v8 W=4.5 L=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
XREF2 ibin2 ibin2 0 0 sky130_fd_pr__nfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XPRE2 pre2 pre2 0 0 sky130_fd_pr__nfet_01v8 W=4.5 L=2 ad=1.305 as=1.305 pd=9.58 ps=9.58

* boost enable and mirror lines on about 35 fF of kit capacitor each
XCENB enb 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCBN bn 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCBP bp 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCENB2 enb2 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* en from two kit inverters on the bench supply; the second copy sees en low for 20 ns inside its one-shot
VSTEP step 0 PWL(0 0 2u 0 2.001u {vdd})
XN1 stepb step 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 stepb step vbb vbb sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 en stepb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 en stepb vbb vbb sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
VSTEP2 step2 0 PWL(0 0 2u 0 2.001u {vdd} 2.06u {vdd} 2.061u 0 2.08u 0 2.081u {vdd} 2.7u {vdd} 2.701u 0)
XN3 stepb2 step2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 stepb2 step2 vbb vbb sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 en2 stepb2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 en2 stepb2 vbb vbb sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XPD vdd 0 en eni enb ibias ibin pre vbn vcn vbp vcp vbn2 vbp2 vfp vfn pg ng na bn bp macslew_pd
XPD2 vdd2 0 en2 eni2 enb2 ibias2 ibin2 pre2 vbn_2 vcn_2 vbp_2 vcp_2 vbn2_2 vbp2_2 vfp_2 vfn_2 pg_2 ng_2 na_2 bn_2 bp_2 macslew_pd

.control
set num_threads=1
save v(vdd) i(vdd) i(vpre) v(en) v(eni) v(enb) v(en2) v(eni2) v(enb2)
tran 0.2n 3u 0 1n
let half = 0.5*vecmax(v(vdd))

* asleep, and the enable path
meas tran idd AVG i(VDD) from=1u to=2u
meas tran delay TRIG v(en) VAL=$&half RISE=1 TARG v(eni) VAL=$&half RISE=1
let pd_na = -idd*1e9
let delay_ns = delay*1e9
echo "pd_na = $&pd_na"
echo "delay_ns = $&delay_ns"

* one-shot, eni rising to enb rising
meas tran enb_delay TRIG v(eni) VAL=$&half RISE=1 TARG v(enb) VAL=$&half RISE=1
let enb_delay_ns = enb_delay*1e9
echo "enb_delay_ns = $&enb_delay_ns"

* precharge current into the boosted diode while the one-shot runs
meas tran pre_start WHEN v(eni)=$&half RISE=1
meas tran pre_end WHEN v(enb)=$&half RISE=1
meas tran pre AVG i(vpre) from=$&pre_start to=$&pre_end
let pre_ua = pre*1e6
echo "pre_ua = $&pre_ua"

* A reset one-shot gives the same delay from the second eni rise; an enb that
* rose before that rise reads negative here.
meas tran reenable_delay TRIG v(eni2) VAL=$&half RISE=2 TARG v(enb2) VAL=$&half RISE=1
let reenable_enb_delay_ns = reenable_delay*1e9
echo "reenable_enb_delay_ns = $&reenable_enb_delay_ns"

* enb falls with eni
meas tran enb_fall TRIG v(eni2) VAL=$&half FALL=2 TARG v(enb2) VAL=$&half FALL=1
let enb_fall_ns = enb_fall*1e9
echo "enb_fall_ns = $&enb_fall_ns"
.endc

.param vdd=1.8
.end
