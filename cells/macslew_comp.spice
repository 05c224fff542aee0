.subckt macslew_comp VSS OUT PG NG

* pmos gate path
XCP CP OUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF, top plate on the resistor side
XRP CP PG VSS sky130_fd_pr__res_high_po W=1.41 L=6.2 $ about 1.7 kohm, zero on the output pole

* nmos gate path
XCN CN OUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF, top plate on the resistor side
XRN CN NG VSS sky130_fd_pr__res_high_po W=1.41 L=6.2 $ about 1.7 kohm, zero on the output pole
.ends macslew_comp
