macslew slew bench, unity gain, 0.4 V to 1.4 V and back into 10 pF
.include cells/macslew_bias.spice
.include cells/macslew_input.spice
.include cells/macslew_classab.spice
.include cells/macslew_comp.spice
.include cells/macslew_pd.spice
.include cells/macslew_boost.spice
.include cells/macslew.spice

VDD vdd 0 {vdd}
VSS vss 0 0

* step through the source resistance
VIN in 0 PWL(0 0.4 1u 0.4 1.005u 1.4 3u 1.4 3.005u 0.4 5u 0.4)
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
tran 1n 5u
set wr_singlescale
set wr_vecnames
wrdata slew.txt v(inp) v(out)
.endc

.param vdd=1.8
.end
