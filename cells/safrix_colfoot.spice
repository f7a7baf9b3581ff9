* ==============================================================================
* safrix_colfoot.spice       Column source-bus foot, ground or VCX
* ==============================================================================
.subckt safrix_colfoot COL VCS SEL SELB VDD VSS

* ground switch
* Twelve 20 um fingers, about 3 to 3.5 ohm at every corner. It sits unsensed
* in the pixel current path and is shared with the row waiting on PRE, so with
* the bus it sets the column-bus crosstalk.
XMG COL SEL  VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=12

* VCX switch
* carries only leakage of the unselected column
XMC COL SELB VCS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends safrix_colfoot
