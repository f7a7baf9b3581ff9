* ==============================================================================
* safrix_rowload.spice       Lumped rest of a 2.56 mm row drain bus
* ==============================================================================
.subckt safrix_rowload ROWP ROWM VCS VSUB

* bus wire
* generic poly at about 51 ohm/sq in this width, 0.55 kohm
XRW ROWP ROWM sky130_fd_pr__res_generic_po w=1 l=10.8

* wire capacitance, 0.3 pF each end
XCP ROWP VSUB sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCM ROWM VSUB sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* other pixels on the row
* 126 readout devices, half at each end, FD at ground and source held at VCX
XMP ROWP VSUB VCS VSUB sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=63
XMM ROWM VSUB VCS VSUB sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=63

.ends safrix_rowload
