* ==============================================================================
* safrix_colmux.spice        Column reset-drain mux, VRH or ground
* ==============================================================================
.subckt safrix_colmux VRST VRH SELH SELHB VDDH VSS

* VRH transmission gate
* the pfet carries 1.7 V at ss_cold, where the nfet alone is near cut-off
XMN VRH SELH  VRST VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP VRH SELHB VRST VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ground switch
XMG VRST SELHB VSS VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends safrix_colmux
