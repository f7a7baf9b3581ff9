* ==============================================================================
* safrix_colload.spice       Lumped rest of a 1.0 mm column source bus
* ==============================================================================
.subckt safrix_colload COLP COLF FDL VSUB

* bus wire
* metal 4, 10 um wide and 1.0 mm long, about 4.5 ohm over the corners.
* Metal 4 runs along the column in the kit's track direction, crossing the
* metal-3 row buses, and it takes 10 um of the 20 um super-pixel pitch, over
* the readout devices and between the photodiodes. With two M5 fingers the
* neighbour's current doubles, and at 6 um the rows read with a neighbour
* on PRE came out 0.15 % lower in gain.
RW  COLP COLF sky130_fd_pr__res_generic_m4 w=10 l=1000

* wire capacitance, 0.11 pF each end
* 10000 um2 over field, 2 mm of edge and 50 row-bus crossings, about 0.22 pF
XCP COLP VSUB sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCF COLF VSUB sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* other pixels on the column
* 48 readout devices of two fingers, half at each end, drains on grounded row
* buses
XMP VSUB FDL COLP VSUB sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=48
XMF VSUB FDL COLF VSUB sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=48

.ends safrix_colload
