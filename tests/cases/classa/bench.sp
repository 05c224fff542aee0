macslew test deck, unity gain into 10 pF
.include cells/macslew_bias.spice
.include cells/macslew.spice

VDD vdd 0 {vdd}
XDUT vdd vss inp out out en ib macslew
CL out 0 10p

.control
set num_threads=1
save v(out) v(xdut.pg) i(vdd)
op
let gate_mv = v(xdut.pg)*1000
let twice_mv = 2*gate_mv
meas tran vout FIND v(out) AT=1u
echo "gate_mv = $&gate_mv"
echo "twice_mv = $&twice_mv"
echo "vout = $&vout"
.endc

.param vdd=1.8
.end
