macslew noise spectrum for the datasheet, unity gain at 0.9 V, input-referred from 1 kHz to 100 MHz
.include cells/macslew_bias.spice
.include cells/macslew_input.spice
.include cells/macslew_classab.spice
.include cells/macslew_comp.spice
.include cells/macslew_pd.spice
.include cells/macslew_boost.spice
.include cells/macslew.spice

VDD vdd 0 {vdd}
VSS vss 0 0

* the source resistance is kept out of the spectrum
VIN in 0 DC 0.9 AC 1
RIN in inp 1k noisy=0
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
noise v(out) VIN dec 10 1k 100Meg
setplot noise1
let density_nv = inoise_spectrum*1e9
set wr_singlescale
set wr_vecnames
wrdata ds_noise.txt density_nv
.endc

.param vdd=1.8
.end
