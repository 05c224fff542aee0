macslew wake bench, enable rises with the input at 0.9 V, output from VSS and from VDD
.include cells/macslew_bias.spice
.include cells/macslew_input.spice
.include cells/macslew_classab.spice
.include cells/macslew_comp.spice
.include cells/macslew_pd.spice
.include cells/macslew_boost.spice
.include cells/macslew.spice

VDD vdd 0 {vdd}
VSS vss 0 0

VIN in 0 0.9
RIN1 in inp1 1k
RIN2 in inp2 1k
VEN enx 0 PWL(0 0 1u 0 1.002u {vdd})
REN1 enx en 1k
REN2 enx en_high 1k

* 10 uA for each amplifier from a kit pmos mirror on its own supply
VBB vbb 0 {vdd}
IREF bref 0 10u
XQ1 bref bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ2 ib1 bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ3 ib2 bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* one amplifier left at vss by its sleep, one at vdd
XLOW vdd vss inp1 out_low out_low en ib1 macslew
XHIGH vdd vss inp2 out_high out_high en_high ib2 macslew
CL1 out_low 0 10p
CL2 out_high 0 10p
.ic v(out_low)=0 v(out_high)={vdd}

.control
set num_threads=1
save v(en) v(out_low) v(out_high)
tran 2n 6u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(out_low) v(out_high)
.endc

.param vdd=1.8
.end
