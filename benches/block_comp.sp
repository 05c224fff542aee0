macslew_comp alone, each Miller path driven from OUT with PG and NG held at ac ground
X1 0 out pg ng macslew_comp
VDD vdd 0 {vdd}
VOUT out 0 DC {vdd/2} AC 1
VPG pg 0 DC {vdd/2}
VNG ng 0 DC {vdd/2}

.control
set num_threads=1
ac dec 20 100k 10G

* capacitance from the low-frequency current, resistance from the high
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
let zero_p_mhz = 1/(2*pi*rp_kohm*1000*cp_pf*1e-12)/1e6
echo "cp_pf = $&cp_pf"
echo "cn_pf = $&cn_pf"
echo "rp_kohm = $&rp_kohm"
echo "rn_kohm = $&rn_kohm"
echo "zero_p_mhz = $&zero_p_mhz"
.endc
.end
