macslew test deck, unity gain into 10 pF
.include cells/macslew_bias.spice
.include cells/macslew_input.spice
.include cells/classa_lean.spice

VDD vdd 0 {vdd}
XDUT vdd vss inp out out en ib classa_lean
CL out 0 10p

.control
set num_threads=1
save v(out) i(vdd)
op
meas tran vout FIND v(out) AT=1u
echo "vout = $&vout"
.endc

.param vdd=1.8
.end
