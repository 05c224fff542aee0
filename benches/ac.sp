macslew ac bench, loop broken for ac only at vicm, 10 pF load
.include cells/macslew_bias.spice
.include cells/macslew_input.spice
.include cells/macslew_classab.spice
.include cells/macslew_comp.spice
.include cells/macslew_pd.spice
.include cells/macslew_boost.spice
.include cells/macslew.spice

VDD vdd 0 {vdd}
VSS vss 0 0

VIN in 0 DC {vicm} AC 1
RIN in inp 1k
VEN enx 0 {vdd}
REN enx en 1k

* 10 uA from a kit pmos mirror on its own supply
VBB vbb 0 {vdd}
IREF bref 0 10u
XQ1 bref bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ2 ibx bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
VIB ibx ib 0

* feedback wire closed at dc, opened at ac
XDUT vdd vss inp inn out en ib macslew
LFB out inn 1G
CFB inn 0 1
CL out 0 {cload}

.control
set num_threads=1

* operating point: floating pair balance and vfp headroom
op
let pa_pg_mv = (v(xdut.pa) - v(xdut.pg))*1000
let na_ng_mv = (v(xdut.na) - v(xdut.ng))*1000
let vfp_v = v(xdut.vfp)
echo "pa_pg_mv = $&pa_pg_mv"
echo "na_ng_mv = $&na_ng_mv"
echo "vfp_v = $&vfp_v"

save v(out)
ac dec 40 1 1G
let gain = vdb(out)
let phase = 180/pi*cph(v(out))
meas ac gain_db FIND gain AT=10
meas ac ugb_hz WHEN gain=0 FALL=1
meas ac phase_ugb FIND phase WHEN gain=0 FALL=1
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180 + phase_ugb
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
.endc

.param vdd=1.8
.param vicm=0.9
.param cload=10p
.end
