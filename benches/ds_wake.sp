macslew wake current for the datasheet, two amplifiers on their own supplies woken with the input at 0.9 V, output from VSS and from VDD
.include cells/macslew_bias.spice
.include cells/macslew_input.spice
.include cells/macslew_classab.spice
.include cells/macslew_comp.spice
.include cells/macslew_pd.spice
.include cells/macslew_boost.spice
.include cells/macslew.spice

* trapezoidal steps ring in the supply current from step to step, which would read as a peak
.options method=gear

VDDL vddl 0 {vdd}
VDDH vddh 0 {vdd}
VSS vss 0 0

VIN in 0 0.9
RIN1 in inp1 1k
RIN2 in inp2 1k
VEN enx 0 PWL(0 0 0.3u 0 0.302u {vdd})
REN1 enx en_low 1k
REN2 enx en_high 1k

* 10 uA for each amplifier from a kit pmos mirror on its own supply
VBB vbb 0 {vdd}
IREF bref 0 10u
XQ1 bref bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ2 ib1 bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ3 ib2 bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* one amplifier left at vss by its sleep, one at vdd
XLOW vddl vss inp1 out_low out_low en_low ib1 macslew
XHIGH vddh vss inp2 out_high out_high en_high ib2 macslew
CL1 out_low 0 10p
CL2 out_high 0 10p
.ic v(out_low)=0 v(out_high)={vdd}

.control
set num_threads=1
save v(en_low) v(out_low) v(out_high) i(vddl) i(vddh)
tran 1n 1.5u 0 1n

* peak from the enable edge on, and the enabled current at the end for scale
meas tran low_min MIN i(vddl) from=0.3u to=1.5u
meas tran high_min MIN i(vddh) from=0.3u to=1.5u
meas tran low_end AVG i(vddl) from=1.3u to=1.5u
meas tran high_end AVG i(vddh) from=1.3u to=1.5u
let peak_low_ua = -low_min*1e6
let peak_high_ua = -high_min*1e6
let end_low_ua = -low_end*1e6
let end_high_ua = -high_end*1e6
let peak_ua = peak_low_ua
if peak_high_ua > peak_low_ua
  let peak_ua = peak_high_ua
end
echo "peak_low_ua = $&peak_low_ua"
echo "peak_high_ua = $&peak_high_ua"
echo "end_low_ua = $&end_low_ua"
echo "end_high_ua = $&end_high_ua"
echo "peak_ua = $&peak_ua"

let idd_low_ua = -i(vddl)*1e6
let idd_high_ua = -i(vddh)*1e6
set wr_singlescale
set wr_vecnames
wrdata ds_wake.txt v(en_low) v(out_low) v(out_high) idd_low_ua idd_high_ua
.endc

.param vdd=1.8
.end
