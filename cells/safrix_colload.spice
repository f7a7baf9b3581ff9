* ==============================================================================
* safrix_colload.spice       Lumped rest of a 1.0 mm column source bus
* ==============================================================================
.subckt safrix_colload COLP COLF FDL VSUB

* bus wire
* metal 4, 6 um wide and 1.0 mm long, 7 to 8 ohm over the corners. Metal 4
* runs along the column in the kit's track direction, crossing the metal-3
* row buses, and at the metal-3 sheet resistance it takes 6 um of the 20 um
* super-pixel pitch. Metal 2 would need 16 um for the same resistance.
RW  COLP COLF sky130_fd_pr__res_generic_m4 w=6 l=1000

* wire capacitance, 0.1 pF each end
* 6000 um2 over field, 2 mm of edge and 50 row-bus crossings, about 0.17 pF
XCP COLP VSUB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCF COLF VSUB sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* other pixels on the column
* 48 readout devices of two fingers, half at each end, drains on grounded row
* buses
XMP VSUB FDL COLP VSUB sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=48
XMF VSUB FDL COLF VSUB sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=48

.ends safrix_colload
