* ==============================================================================
* safrix_line.spice      Wire estimate of a long control or bus line
* ==============================================================================

* squares of 48 ohm poly for the wire resistance, and a MIM plate of side
* um at each end for half the wire capacitance (about 2 fF/um2)
.subckt safrix_line A B VSUB squares=10 side=10

XR  A B   sky130_fd_pr__res_generic_po w=1 l={squares}
XCA A VSUB sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XCB B VSUB sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

.ends safrix_line
