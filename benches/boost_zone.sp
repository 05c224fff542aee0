macslew_boost alone, dead zone on each side at every 10 mV of common mode from 0.2 V to vdd-0.2 V
VDD vdd 0 {vdd}
VBB vbb 0 {vdd}
VEN enb 0 {vdd}

* output gates held at their quiescent levels, as on the block bench
VPG pg 0 {vdd-0.45}
VNG ng 0 0.55

* 10 uA kit diodes on their own supply for the unboosted lines
IBN vbb vbn2 10u
XBN vbn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 W=9 L=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
IBP vbp2 0 10u
XBP vbp2 vbp2 vbb vbb sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

VINN inn 0 DC 0.9
VERR inp inn DC 0

XDUT vdd 0 enb inp inn vbn2 vbp2 pg ng bn bp macslew_boost

.control
set num_threads=1
* error swept at each 10 mV of common mode up to 1.78 V, the highest vdd-0.2 V
* of the corners; the dead zones are read from the file by python3 -m
* macslew.measure zone, which keeps the common modes up to vdd-0.2 V
set wr_singlescale
set wr_vecnames
set appendwrite
op
foreach vc 0.20 0.21 0.22 0.23 0.24 0.25 0.26 0.27 0.28 0.29 0.30 0.31 0.32 0.33 0.34 0.35 0.36 0.37 0.38 0.39 0.40 0.41 0.42 0.43 0.44 0.45 0.46 0.47 0.48 0.49 0.50 0.51 0.52 0.53 0.54 0.55 0.56 0.57 0.58 0.59 0.60 0.61 0.62 0.63 0.64 0.65 0.66 0.67 0.68 0.69 0.70 0.71 0.72 0.73 0.74 0.75 0.76 0.77 0.78 0.79 0.80 0.81 0.82 0.83 0.84 0.85 0.86 0.87 0.88 0.89 0.90 0.91 0.92 0.93 0.94 0.95 0.96 0.97 0.98 0.99 1.00 1.01 1.02 1.03 1.04 1.05 1.06 1.07 1.08 1.09 1.10 1.11 1.12 1.13 1.14 1.15 1.16 1.17 1.18 1.19 1.20 1.21 1.22 1.23 1.24 1.25 1.26 1.27 1.28 1.29 1.30 1.31 1.32 1.33 1.34 1.35 1.36 1.37 1.38 1.39 1.40 1.41 1.42 1.43 1.44 1.45 1.46 1.47 1.48 1.49 1.50 1.51 1.52 1.53 1.54 1.55 1.56 1.57 1.58 1.59 1.60 1.61 1.62 1.63 1.64 1.65 1.66 1.67 1.68 1.69 1.70 1.71 1.72 1.73 1.74 1.75 1.76 1.77 1.78
  alter VINN dc = $vc
  * error up to 0.45 V each way, with INP kept between the rails
  let top = mean(v(vdd))
  let low = -(0.45 + $vc - abs(0.45 - $vc))/2
  let high = (0.45 + top - $vc - abs(0.45 - top + $vc))/2
  dc VERR $&low $&high 0.004
  wrdata zone.txt v(vdd) v(inn) v(inp) i(VPG)
  unset wr_vecnames
end
.endc

.param vdd=1.8
.end
