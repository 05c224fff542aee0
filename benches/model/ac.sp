macslew model, open loop over the input common mode, 10 pF load
.include @HEADER@
.include @NETLIST@
.include @BLOCKS@
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 DC 0.9 AC 1
RIN in inp 1k
VEN enx 0 {vdd}
REN enx en 1k

* feedback wire closed at dc, opened at ac
XDUT vdd vss inp inn out en ib1 model_blocks
LFB out inn 1G
CFB inn 0 1
CL out 0 10p

.control
set num_threads=1
save v(out) v(inp) i(vdd)
foreach level @LEVELS@
  alter vin dc = $level
  op
  let vos_mv = (v(out) - v(inp))*1000
  let iq_ua = -i(vdd)*1e6
  echo "op $level $&vos_mv $&iq_ua"
  ac dec 40 1 1G
  let gain = vdb(out)
  let phase = 180/pi*cph(v(out))
  meas ac gain_db FIND gain AT=10
  meas ac ugb_hz WHEN gain=0 FALL=1
  meas ac phase_ugb FIND phase WHEN gain=0 FALL=1
  echo "ac $level $&gain_db $&ugb_hz $&phase_ugb"
  destroy all
end
.endc

.end
