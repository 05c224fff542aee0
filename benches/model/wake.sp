macslew model, asleep and then woken, from the output at vss and at vdd
.include @HEADER@
.include @NETLIST@
.include @BLOCKS@
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 0.9
RIN1 in inp1 1k
RIN2 in inp2 1k
VEN enx 0 PWL(0 0 1u 0 1.002u {vdd})
REN1 enx en1 1k
REN2 enx en2 1k

XLOW vdd vss inp1 out_low out_low en1 ib1 model_blocks
XHIGH vdd vss inp2 out_high out_high en2 ib2 model_blocks
CL1 out_low 0 10p
CL2 out_high 0 10p

.control
set num_threads=1

* asleep, each output where the leakage leaves it
op
let ipd_ua = -i(vdd)/2*1e6
echo "sleep $&ipd_ua"
destroy all

save v(enx) v(out_low) v(out_high) i(vdd)
tran 2n 3u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(enx) v(out_low) v(out_high) i(vdd)
.endc

.ic v(out_low)=0 v(out_high)={vdd}
.end
