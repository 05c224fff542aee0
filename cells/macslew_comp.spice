.subckt macslew_comp VSS OUT PG NG

* pmos gate path
XCP CP OUT sky130_fd_pr__cap_mim_m3_1 W=42 L=42 $ 3.6 pF, so both pairs give 10 to 20 MHz at 0.9 V; top plate on the resistor side
XRP CP PG VSS sky130_fd_pr__res_high_po W=1.41 L=12 $ about 3 kohm, zero near the unity-gain frequency; 2 kohm lost the slew and overshoot rows with the boost

* nmos gate path
XCN CN OUT sky130_fd_pr__cap_mim_m3_1 W=42 L=42 $ 3.6 pF, so both pairs give 10 to 20 MHz at 0.9 V; top plate on the resistor side
XRN CN NG VSS sky130_fd_pr__res_high_po W=1.41 L=12 $ about 3 kohm, zero near the unity-gain frequency; 2 kohm lost the slew and overshoot rows with the boost
.ends macslew_comp
