macslew missing-bias bench, supply ramped with EN high, IBIAS open on one amplifier and 30 us late on the other
.include cells/macslew_bias.spice
.include cells/macslew_input.spice
.include cells/macslew_classab.spice
.include cells/macslew_comp.spice
.include cells/macslew_pd.spice
.include cells/macslew_boost.spice
.include cells/macslew.spice

* each amplifier on its own supply source, ramped in 10 us
VDDO vddo 0 PWL(0 0 10u {vdd})
VDDL vddl 0 PWL(0 0 10u {vdd})
VSS vss 0 0

VIN in 0 0.9
RIN1 in inp_open 1k
RIN2 in inp_late 1k
REN1 vddo en_open 1k
REN2 vddl en_late 1k

* late 10 uA from a kit pmos mirror on its own supply, rising from 30 us
VBB vbb 0 {vdd}
IREF bref 0 PWL(0 0 30u 0 31u 10u)
XQ1 bref bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ2 ib_late bref vbb vbb sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ibias of the first amplifier is left open
XOPEN vddo vss inp_open out_open out_open en_open ib_open macslew
XLATE vddl vss inp_late out_late out_late en_late ib_late macslew
CL1 out_open 0 10p
CL2 out_late 0 10p

.control
set num_threads=1
save i(vddo) i(vddl) v(out_open) v(out_late)
tran 10n 60u 0 50n

* supply current with the bias missing, after the ramp
meas tran iopen AVG i(vddo) from=12u to=60u
meas tran ilate AVG i(vddl) from=12u to=30u
meas tran iopen_peak MIN i(vddo) from=12u to=60u
meas tran ilate_peak MIN i(vddl) from=12u to=30u
let open_ua = -iopen*1e6
let late_ua = -ilate*1e6
let open_peak_ua = -iopen_peak*1e6
let late_peak_ua = -ilate_peak*1e6
echo "open_ua = $&open_ua"
echo "late_ua = $&late_ua"
echo "open_peak_ua = $&open_peak_ua"
echo "late_peak_ua = $&late_peak_ua"
let missing_ua = open_ua
if late_ua > open_ua
  let missing_ua = late_ua
end
echo "missing_ua = $&missing_ua"

* the late amplifier must still start once its bias arrives
meas tran out_late_end FIND v(out_late) AT=60u
let late_error_mv = abs(out_late_end - 0.9)*1000
echo "late_error_mv = $&late_error_mv"
.endc

.param vdd=1.8
.end
