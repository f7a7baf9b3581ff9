* ==============================================================================
* safrix_buffer.spice      1.8 V control buffer
* ==============================================================================

.subckt safrix_buffer IN OUT VDD VSS

* input inverter, minimum load on the sequencer
XMN1 mid IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 mid IN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output inverter, 3 ns edges into 0.2 pF of switch gates and wire
XMN2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30

.ends safrix_buffer
