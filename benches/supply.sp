macslew supply bench, quiescent current enabled, then power-down for sleep_us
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
RIN in inp 1k
VEN enx 0 PWL(0 {vdd} 5u {vdd} 5.002u 0)
.csparam sleep_length = {sleep_us}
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
save i(vdd) i(vib) v(vdd) v(out) v(ib) v(xdut.ibin)
let stop = (5 + sleep_length)*1e-6
let window = (3 + sleep_length)*1e-6
let finish = stop - 1e-9
tran 5n $&stop

* enabled, last microsecond before the enable falls
meas tran ivdd_on AVG i(vdd) from=4u to=5u
let iq_ua = -ivdd_on*1e6
echo "iq_ua = $&iq_ua"

* bias input switch drop and what is left for the outside source
meas tran vsupply FIND v(vdd) AT=4.5u
meas tran vibias FIND v(ib) AT=4.5u
meas tran vibin FIND v(xdut.ibin) AT=4.5u
let ibias_switch_mv = (vibias - vibin)*1000
let ibias_headroom_v = vsupply - vibias
echo "ibias_switch_mv = $&ibias_switch_mv"
echo "ibias_headroom_v = $&ibias_headroom_v"

* asleep, last 2 us; the bias input current counts too
meas tran ivdd_off AVG i(vdd) from=$&window to=$&finish
meas tran ibias_off AVG i(vib) from=$&window to=$&finish
meas tran vout_start FIND v(out) AT=$&window
meas tran vout_end FIND v(out) AT=$&finish
let charge_na = abs(10p*(vout_end - vout_start)/2u)*1e9
let ivdd_pd_na = -ivdd_off*1e9
let ibias_pd_na = ibias_off*1e9
echo "out_charge_na = $&charge_na"
echo "ivdd_pd_na = $&ivdd_pd_na"
echo "ibias_pd_na = $&ibias_pd_na"

* no figure while the load is still charging
if charge_na < 10
  let ipd_ua = (ivdd_pd_na + ibias_pd_na)/1000
  echo "ipd_ua = $&ipd_ua"
else
  echo "power-down figure withheld, the output still charges the load"
end
.endc

.param vdd=1.8
.param sleep_us=300
.end
