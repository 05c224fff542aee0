macslew slew figure of merit, quiescent current at 0.9 V, then the 0.4 V to 1.4 V step and back into 10 pF
.include cells/macslew_bias.spice
.include cells/macslew_input.spice
.include cells/macslew_classab.spice
.include cells/macslew_comp.spice
.include cells/macslew_pd.spice
.include cells/macslew_boost.spice
.include cells/macslew.spice

VDD vdd 0 {vdd}
VSS vss 0 0

* quiescent at 0.9 V until 1 us, then the slew bench's steps
VIN in 0 PWL(0 0.9 1u 0.9 1.005u 0.4 2u 0.4 2.005u 1.4 4u 1.4 4.005u 0.4 6u 0.4)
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

.control
set num_threads=1
save v(inp) v(out) i(vdd)
tran 1n 6u
meas tran ivdd_on AVG i(vdd) from=0.5u to=1u
let iq_ua = -ivdd_on*1e6
echo "iq_ua = $&iq_ua"
set wr_singlescale
set wr_vecnames
wrdata merit.txt v(inp) v(out)
.endc

.param vdd=1.8
.end
