macslew small-step bench, unity gain, steps of 60 mV to 600 mV about 0.9 V into 10 pF
.include cells/macslew_bias.spice
.include cells/macslew_input.spice
.include cells/macslew_classab.spice
.include cells/macslew_comp.spice
.include cells/macslew_pd.spice
.include cells/macslew_boost.spice
.include cells/macslew.spice

VDD vdd 0 {vdd}
VSS vss 0 0

* each rise and fall crosses 0.9 V, so the edges cover the boost's dead zone to several times it
VIN in 0 PWL(0 0.87 1u 0.87 1.005u 0.93 1.6u 0.93 1.605u 0.87 2.2u 0.87 2.205u 0.95 2.8u 0.95 2.805u 0.85 3.4u 0.85
+ 3.405u 0.975 4u 0.975 4.005u 0.825 4.6u 0.825 4.605u 1.0 5.2u 1.0 5.205u 0.8 5.8u 0.8 5.805u 1.05 6.4u 1.05
+ 6.405u 0.75 7u 0.75 7.005u 1.125 7.6u 1.125 7.605u 0.675 8.2u 0.675 8.205u 1.2 8.8u 1.2 8.805u 0.6 9.4u 0.6)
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
save v(inp) v(out)
tran 0.5n 9.4u
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(inp) v(out)
.endc

.param vdd=1.8
.end
