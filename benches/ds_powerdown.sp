macslew power-down for the datasheet, two amplifiers asleep with OUT floating on one and held at 0.9 V on the other
.include cells/macslew_bias.spice
.include cells/macslew_input.spice
.include cells/macslew_classab.spice
.include cells/macslew_comp.spice
.include cells/macslew_pd.spice
.include cells/macslew_boost.spice
.include cells/macslew.spice

* each amplifier on its own supply so their currents read apart
VDDF vddf 0 {vdd}
VDDH vddh 0 {vdd}
VSS vss 0 0

VIN in 0 0.9
RINF in inpf 1k
RINH in inph 1k
RENF vss enf 1k
RENH vss enh 1k

* 10 uA for each amplifier from a kit pmos mirror on its own supply
VBB vbb 0 {vdd}
IREF bref 0 10u
XQ1 bref bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ2 ibxf bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ3 ibxh bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
VIBF ibxf ibf 0
VIBH ibxh ibh 0

XFLOAT vddf vss inpf outf outf enf ibf macslew
CLF outf 0 10p

* the line is held by another driver through a source
XHELD vddh vss inph outh outh enh ibh macslew
VHOLD outh 0 0.9

.control
set num_threads=1

* the operating point is the end of a long sleep, so a floating output has finished charging its load
op
let pd_float_ua = (-i(vddf) + i(vibf))*1e6
let pd_held_ua = (-i(vddh) + i(vibh))*1e6
let out_float_v = v(outf)
let line_na = i(vhold)*1e9
echo "pd_float_ua = $&pd_float_ua"
echo "pd_held_ua = $&pd_held_ua"
echo "out_float_v = $&out_float_v"
echo "line_na = $&line_na"
.endc

.param vdd=1.8
.end
