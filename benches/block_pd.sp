macslew_pd alone, 10 uA into IBIAS from a pmos mirror, EN rising after a power-down spell
VDD vdd 0 {vdd}
VBB vbb 0 {vdd}

* 10 uA from a kit pmos mirror on the bench supply
IREF bref 0 10u
XQ1 bref bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ2 ibias bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* the reference diode that the switch feeds
XREF ibin ibin 0 0 sky130_fd_pr__nfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58

* en from two kit inverters on the bench supply
VSTEP step 0 PWL(0 0 2u 0 2.001u {vdd})
XN1 stepb step 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 stepb step vbb vbb sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 en stepb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 en stepb vbb vbb sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XPD vdd 0 en eni ibias ibin vbn vcn vbp vcp vfp vfn pg ng na macslew_pd

.control
set num_threads=1
tran 0.2n 3u 0 1n
let half = 0.5*vecmax(v(vdd))
meas tran idd AVG i(VDD) from=1u to=2u
meas tran delay TRIG v(en) VAL=$&half RISE=1 TARG v(eni) VAL=$&half RISE=1
let pd_na = -idd*1e9
let delay_ns = delay*1e9
echo "pd_na = $&pd_na"
echo "delay_ns = $&delay_ns"
.endc
.end
