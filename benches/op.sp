macslew operating point, unity gain at vicm, with device currents and margins on the schematic
.include cells/macslew_bias.spice
.include cells/macslew_input.spice
.include cells/macslew_classab.spice
.include cells/macslew_comp.spice
.include cells/macslew_pd.spice
.include cells/macslew_boost.spice
.include cells/macslew.spice

VDD vdd 0 {vdd}
VSS vss 0 0

VIN in 0 PWL(0 {vicm} 1u {vicm} 1.005u 1.4 3u 1.4 3.005u 0.4 5u 0.4)
RIN in inp 1k
VEN enx 0 {vdd}
REN enx en 1k

* 10 uA from a kit pmos mirror on its own supply
VBB vbb 0 {vdd}
IREF bref 0 10u
XQ1 bref bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ2 ibx bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
VIB ibx ib 0

XDUT vdd vss inp out out en ib macslew
CL out 0 10p

* a second amplifier asleep, with its own bias source
XQ3 ibs bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
RINS in inps 1k
XSLEEP vdd vss inps outs outs vss ibs macslew
CLS outs 0 10p

* a third amplifier, woken at 1 us, for the precharge boost and its one-shot
XQ4 ibw bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
VINW inw 0 {vicm}
RINW inw inpw 1k
VENW enwx 0 PWL(0 0 1u 0 1.001u {vdd})
RENW enwx enw 1k
XWAKE vdd vss inpw outw outw enw ibw macslew
CLW outw 0 10p

.control
set num_threads=1
op

* top summing stack on the pg side
let pg_source_margin_v = @m.xdut.xin.xmp5.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xin.xmp5.msky130_fd_pr__pfet_01v8[vdsat]
let pg_cascode_margin_v = @m.xdut.xin.xmp7.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xin.xmp7.msky130_fd_pr__pfet_01v8[vdsat]
echo "pg_source_margin_v = $&pg_source_margin_v"
echo "pg_cascode_margin_v = $&pg_cascode_margin_v"

* floating source and control
let float_source_p_ua = @m.xdut.xab.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let float_source_n_ua = @m.xdut.xab.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let float_control_p_ua = @m.xdut.xab.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let float_control_n_ua = @m.xdut.xab.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let pa_pg_mv = (v(xdut.pa) - v(xdut.pg))*1000
let na_ng_mv = (v(xdut.na) - v(xdut.ng))*1000
let source_switch_mv = (v(xdut.xab.xa) - v(xdut.na))*1000
let control_switch_mv = (v(xdut.xab.xg) - v(xdut.ng))*1000
echo "float_source_p_ua = $&float_source_p_ua"
echo "float_source_n_ua = $&float_source_n_ua"
echo "float_control_p_ua = $&float_control_p_ua"
echo "float_control_n_ua = $&float_control_n_ua"
echo "pa_pg_mv = $&pa_pg_mv"
echo "na_ng_mv = $&na_ng_mv"
echo "source_switch_mv = $&source_switch_mv"
echo "control_switch_mv = $&control_switch_mv"

* floating devices asleep
let sleep_source_p_na = @m.xsleep.xab.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
let sleep_source_n_na = @m.xsleep.xab.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]*1e9
let sleep_control_p_na = @m.xsleep.xab.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
let sleep_control_n_na = @m.xsleep.xab.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]*1e9
echo "sleep_source_p_na = $&sleep_source_p_na"
echo "sleep_source_n_na = $&sleep_source_n_na"
echo "sleep_control_p_na = $&sleep_control_p_na"
echo "sleep_control_n_na = $&sleep_control_n_na"

* diode stacks and output pair
let vfp_sink_margin_v = @m.xdut.xab.xmn3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xab.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
let vfp_stack_ua = @m.xdut.xab.xmn3.msky130_fd_pr__nfet_01v8[id]*1e6
let vfn_stack_ua = @m.xdut.xab.xmp5.msky130_fd_pr__pfet_01v8[id]*1e6
let output_quiescent_ua = @m.xdut.xab.xmn6.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let output_n_margin_v = @m.xdut.xab.xmn6.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xab.xmn6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let output_p_margin_v = @m.xdut.xab.xmp6.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xab.xmp6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "vfp_sink_margin_v = $&vfp_sink_margin_v"
echo "vfp_stack_ua = $&vfp_stack_ua"
echo "vfn_stack_ua = $&vfn_stack_ua"
echo "output_quiescent_ua = $&output_quiescent_ua"
echo "output_n_margin_v = $&output_n_margin_v"
echo "output_p_margin_v = $&output_p_margin_v"

* bias detector pull-up against the present bias
let detector_pullup_ua = abs(@m.xdut.xpd.xmp12.msky130_fd_pr__pfet_01v8[id])*1e6
echo "detector_pullup_ua = $&detector_pullup_ua"

* bottom mirror input and cascode during the falling step
save v(out) @m.xdut.xin.xmn4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xin.xmn6.msky130_fd_pr__nfet_01v8_lvt[id]
save v(vdd) v(xwake.xpd.preb) @m.xwake.xpd.xmp7.msky130_fd_pr__pfet_01v8[id] @m.xwake.xpd.xmp3.msky130_fd_pr__pfet_01v8[id]
tran 1n 5u
meas tran mirror_min MIN @m.xdut.xin.xmn4.msky130_fd_pr__nfet_01v8_lvt[id] from=3u to=3.6u
meas tran cascode_min MIN @m.xdut.xin.xmn6.msky130_fd_pr__nfet_01v8_lvt[id] from=3u to=3.6u
let fall_mirror_min_ua = mirror_min*1e6
let fall_cascode_min_ua = cascode_min*1e6
echo "fall_mirror_min_ua = $&fall_mirror_min_ua"
echo "fall_cascode_min_ua = $&fall_cascode_min_ua"

* precharge boost while preb is low
let half = 0.5*vecmax(v(vdd))
meas tran boost_start WHEN v(xwake.xpd.preb)=$&half FALL=1
meas tran boost_end WHEN v(xwake.xpd.preb)=$&half RISE=1
meas tran boost AVG @m.xwake.xpd.xmp7.msky130_fd_pr__pfet_01v8[id] from=$&boost_start to=$&boost_end
meas tran delay_pullup AVG @m.xwake.xpd.xmp3.msky130_fd_pr__pfet_01v8[id] from=$&boost_start to=$&boost_end
let boost_ua = abs(boost)*1e6
let delay_pullup_ua = abs(delay_pullup)*1e6
let oneshot_ns = (boost_end - boost_start)*1e9
echo "boost_ua = $&boost_ua"
echo "delay_pullup_ua = $&delay_pullup_ua"
echo "oneshot_ns = $&oneshot_ns"
.endc

.param vdd=1.8
.param vicm=0.9
.end
