macslew model, unity-gain steps across the common-mode range into 10 pF, slew boost left out
.include @HEADER@
.include @NETLIST@
.include @BLOCKS@
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 PWL(0 0.2 1u 0.2 1.005u {vdd-0.2} 2u {vdd-0.2} 2.005u 0.2 3u 0.2)
RIN in inp 1k
VEN enx 0 {vdd}
REN enx en 1k

XDUT vdd vss inp out out en ib1 model_base
CL out 0 10p

.control
set num_threads=1
save v(inp) v(out)
tran 0.5n 3u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(inp) v(out)
.endc

.end
