* ==============================================================================
* safrix_superpixel.spice    Four-photodiode super pixel, shared FD
* ==============================================================================
.subckt safrix_superpixel VRST RST TX1 TX2 TX3 TX4 ROW COL PD1 PD2 PD3 PD4 VSUB

* photodiodes
* 4 um x 4 um n-diffusion each, about 15 fF over the swing
XPD1 VSUB PD1 sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16
XPD2 VSUB PD2 sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16
XPD3 VSUB PD3 sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16
XPD4 VSUB PD4 sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16

* reset
* minimum size keeps FD small; a boosted gate gives the overdrive
XM0 VRST RST fd VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* transfer gates
* L 2 um cuts the off current into a saturated photodiode to under a tenth at ff_hot
XM1 PD1 TX1 fd VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2 PD2 TX2 fd VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3 PD3 TX3 fd VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4 PD4 TX4 fd VSUB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* readout, triode between ROW and COL
* Two 0.8/4 fingers, the L 4 um bin of the M5 sweep. Twice one finger's gm
* halves the conveyor's current noise referred to FD, for about 9 fF more on
* FD at the reset level. Two instances, so each finger draws its own mismatch.
XM5A ROW fd COL VSUB sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
XM5B ROW fd COL VSUB sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18

.ends safrix_superpixel
