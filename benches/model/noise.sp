macslew model, input-referred noise density at 0.9 V
.include @HEADER@
.include @NETLIST@
.include @BLOCKS@

VDD vdd 0 {vdd}
VSS vss 0 0

* the source resistance is kept out of the figure
VIN in 0 DC 0.9 AC 1
RIN in inp 1k noisy=0
VEN enx 0 {vdd}
REN enx en 1k

XDUT vdd vss inp out out en ib1 model_blocks
CL out 0 10p

.control
set num_threads=1
noise v(out) VIN lin 1 1Meg 1Meg
setplot noise1
let density_nv = inoise_spectrum*1e9
echo "noise $&density_nv"
.endc

.end
