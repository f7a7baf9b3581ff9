* ==============================================================================
* safrix_gatesupply.spice      Filtered supply for static switch gates
* ==============================================================================
.subckt safrix_gatesupply VDD VF VSS

* first section, 80 kohm and 10 pF
XR1  VDD  mid  VSS   sky130_fd_pr__res_high_po    w=0.35 l=88
XC1A mid  VSS        sky130_fd_pr__cap_mim_m3_1   w=50   l=50
XC1B mid  VSS        sky130_fd_pr__cap_mim_m3_1   w=50   l=50

* second section, 400 kohm and 2 pF
* Two sections give about 25 times at 1 MHz with a faster start-up than one
* pole of the same rejection. The level is still 0.2 V low 4 us after the
* supply ramp and 20 mV low at 10 us (tt), which the first reads of a bench see.
* The 2 pF also supplies the edge charge of the buffers.
XR2  mid  VF   VSS   sky130_fd_pr__res_high_po    w=0.35 l=440
XC2  VF   VSS        sky130_fd_pr__cap_mim_m3_1   w=31   l=31

.ends safrix_gatesupply
