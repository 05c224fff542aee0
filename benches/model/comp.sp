macslew model, Miller capacitance and nulling resistance of each gate path
.include @HEADER@
.include @NETLIST@

VDD vdd 0 {vdd}
X1 0 out pg ng macslew_comp
VOUT out 0 DC 0.9 AC 1
VPG pg 0 DC 0.9
VNG ng 0 DC 0.9

.control
set num_threads=1

* capacitance from the low-frequency current, resistance from the high
ac dec 20 100k 10G
let ip = abs(i(vpg))
let in = abs(i(vng))
meas ac ip_low FIND ip AT=100k
meas ac in_low FIND in AT=100k
meas ac ip_high FIND ip AT=5G
meas ac in_high FIND in AT=5G
let cp_pf = ip_low/(2*pi*100k)*1e12
let cn_pf = in_low/(2*pi*100k)*1e12
let rp_kohm = 1/ip_high/1000
let rn_kohm = 1/in_high/1000
echo "cc $&cp_pf $&cn_pf $&rp_kohm $&rn_kohm"
.endc

.end
