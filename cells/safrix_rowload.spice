* ==============================================================================
* safrix_rowload.spice       Lumped rest of a 2.56 mm row drain bus
* ==============================================================================
.subckt safrix_rowload ROWP ROWM VCS VSUB

* bus wire
* metal 3, 2 um wide and 2.56 mm long, about 60 ohm. The kit's metal-3 card
* is a model for the R element only (no subcircuit), and it carries the
* corner sheet resistance and temperature coefficient. ngspice ignores its
* tref, so the coefficient acts from 27 C instead of 30 C (under 1 %).
RW  ROWP ROWM sky130_fd_pr__res_generic_m3 w=2 l=2560

* wire capacitance, 0.3 pF each end
XCP ROWP VSUB sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCM ROWM VSUB sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* other pixels on the row
* 126 readout devices of two fingers, half at each end, FD at ground and source
* held at VCX
XMP ROWP VSUB VCS VSUB sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=126
XMM ROWM VSUB VCS VSUB sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=126

.ends safrix_rowload
