* ==============================================================================
* safrix_rowmux.spice        Row drain-bus mux with sense changeover
* ==============================================================================
.subckt safrix_rowmux ROW X XS PRE CAL SG SP SC SK VDD VSS

* ground switch
XMG ROW SG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge switch
* carries up to 16 uA, same size as the conveyor switch so both sides see the same drop
XMP ROW SP PRE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* conveyor switch
* about 275 ohm at tt and 360 ohm at ss_cold with 16 uA at 0.4 V
XMC ROW SC X VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* calibration switch
XMK ROW SK CAL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense changeover
* XS follows the bus side while SC is high and falls back to X otherwise, so the
* regulating amplifier never runs open loop while the row waits on PRE
XSR XS SC  ROW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSX XS scb X   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* changeover inverter
XIN scb SC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP scb SC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* changeover load
* Gate capacitors of about 70 fF each, against the inverter's gate-drain
* capacitance, which otherwise kicks scb 0.1 V past a rail on SC's edges. The
* NMOS holds scb high and the PMOS holds it low.
XCN VSS scb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP VDD scb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends safrix_rowmux
