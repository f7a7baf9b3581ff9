* ==============================================================================
* safrix_colload.spice       Lumped rest of a 1.0 mm column source bus
* ==============================================================================
.subckt safrix_colload COLP COLF FDL VSUB

* bus wire
* generic poly at about 51 ohm/sq in this width, 0.2 kohm from pixel end to foot end
XRW COLP COLF sky130_fd_pr__res_generic_po w=1 l=3.9

* wire capacitance, 0.15 pF each end
XCP COLP VSUB sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCF COLF VSUB sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* other pixels on the column
* 48 readout devices of two fingers, half at each end, drains on grounded row
* buses
XMP VSUB FDL COLP VSUB sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=48
XMF VSUB FDL COLF VSUB sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=48

.ends safrix_colload
