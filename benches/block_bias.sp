macslew_bias alone, 10 uA into IBIN, each bias line copied by a device drawn as its own reference is
X1 vdd 0 ibin vbn vcn vbp vcp vbn2 vbp2 pre macslew_bias
VDD vdd 0 {vdd}

* the pmos copies have their own supply, so idd_ua is the block's alone
VCOPY vcopy 0 {vdd}

* 10 uA from a kit pmos mirror on the bench supply
VBB vbb 0 {vdd}
IREF bref 0 10u
XQ1 bref bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ2 ibin bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* nmos copy, four fingers of 2.25/2 into 0.9 V
XN1 dn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2.25 L=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XN2 dn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2.25 L=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XN3 dn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2.25 L=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XN4 dn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2.25 L=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
VN dn 0 0.9

* cascoded pmos copy, eight fingers of 3/1 under a 24/0.5 cascode, into 0.9 V
XP1 sp vbp vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2 sp vbp vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP3 sp vbp vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP4 sp vbp vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP5 sp vbp vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP6 sp vbp vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP7 sp vbp vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP8 sp vbp vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPC dp vcp sp vcopy sky130_fd_pr__pfet_01v8 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
VP dp 0 0.9

* unboosted nmos copy, four fingers of 2.25/2 into 0.9 V
XN21 dn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 W=2.25 L=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XN22 dn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 W=2.25 L=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XN23 dn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 W=2.25 L=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XN24 dn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 W=2.25 L=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
VN2 dn2 0 0.9

* unboosted pmos copy, eight fingers of 3/1 into 0.9 V
XP21 dp2 vbp2 vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP22 dp2 vbp2 vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP23 dp2 vbp2 vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP24 dp2 vbp2 vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP25 dp2 vbp2 vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP26 dp2 vbp2 vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP27 dp2 vbp2 vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP28 dp2 vbp2 vcopy vcopy sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
VP2 dp2 0 0.9

.control
set num_threads=1
op
let vbn_v = v(vbn)
let nmos_copy_ua = -i(vn)*1e6
let pmos_copy_ua = i(vp)*1e6
let nmos2_copy_ua = -i(vn2)*1e6
let pmos2_copy_ua = i(vp2)*1e6
let idd_ua = -i(vdd)*1e6
echo "vbn_v = $&vbn_v"
echo "nmos_copy_ua = $&nmos_copy_ua"
echo "pmos_copy_ua = $&pmos_copy_ua"
echo "nmos2_copy_ua = $&nmos2_copy_ua"
echo "pmos2_copy_ua = $&pmos2_copy_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
