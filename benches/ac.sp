macslew ac bench, loop broken for ac only at vicm, 10 pF load
.include cells/macslew_bias.spice
.include cells/macslew_input.spice
.include cells/macslew_classab.spice
.include cells/macslew_comp.spice
.include cells/macslew_pd.spice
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
CL out 0 10p

.control
set num_threads=1

* operating point: top stack headroom and the floating pair balance
op
let pg_source_margin_v = @m.xdut.xin.xmp5.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xin.xmp5.msky130_fd_pr__pfet_01v8[vdsat]
let pg_cascode_margin_v = @m.xdut.xin.xmp7.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xin.xmp7.msky130_fd_pr__pfet_01v8[vdsat]
let pa_pg_mv = (v(xdut.pa) - v(xdut.pg))*1000
let na_ng_mv = (v(xdut.na) - v(xdut.ng))*1000
let source_p_ua = @m.xdut.xab.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let source_n_ua = @m.xdut.xab.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let control_p_ua = @m.xdut.xab.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let control_n_ua = @m.xdut.xab.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let output_ua = @m.xdut.xab.xmn6.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let vfp_sink_margin_v = @m.xdut.xab.xmn3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xab.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
let vfp_stack_ua = @m.xdut.xab.xmn3.msky130_fd_pr__nfet_01v8[id]*1e6
let vfn_stack_ua = @m.xdut.xab.xmp5.msky130_fd_pr__pfet_01v8[id]*1e6
echo "pg_source_margin_v = $&pg_source_margin_v"
echo "pg_cascode_margin_v = $&pg_cascode_margin_v"
echo "pa_pg_mv = $&pa_pg_mv"
echo "na_ng_mv = $&na_ng_mv"
echo "float_source_p_ua = $&source_p_ua"
echo "float_source_n_ua = $&source_n_ua"
echo "float_control_p_ua = $&control_p_ua"
echo "float_control_n_ua = $&control_n_ua"
echo "output_quiescent_ua = $&output_ua"
echo "vfp_sink_margin_v = $&vfp_sink_margin_v"
echo "vfp_stack_ua = $&vfp_stack_ua"
echo "vfn_stack_ua = $&vfn_stack_ua"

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
.end
