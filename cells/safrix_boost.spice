* ==============================================================================
* safrix_boost.spice         Bootstrapped RST and TX gate driver
* ==============================================================================
.subckt safrix_boost IN OUTH VDD VDDH VSS

* input inverter
XIN inb IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP inb IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* level shift to VDDH
XNA na IN  VSS VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB nb inb VSS VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA na nb  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB nb na  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VDDH buffers, on follows IN and off its inverse
XONN on  na VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP on  na VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOFN off nb VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFP off nb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom plate drive
* the kick is slowed to about 15 ns so the clamp can shed the excess charge of a
* light TX line, and the plate falls slowly so the precharge switch keeps up
XD1N dly on  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1P dly on  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBTN bot dly VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBTP bot dly VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bootstrap capacitor
* about 1 pF, twice the RST line, which puts the shared level near 1.35 x VDDH.
* The lighter TX line would go higher, and the clamp takes the excess there.
XCB boot bot sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* boot precharge
* gate on OUTH, so it conducts only while the output is low
XPP boot OUTH VDDH well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boot clamp
* one wide pfet diode to VDDH holds boot near VDDH + 1.1 V at ff_hot on a TX
* line. Its subthreshold current lets a held pulse relax by about 0.2 V in 2 us.
XPC VDDH VDDH boot well sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* n-well switch
* boot dips below VDDH while it shares charge with the line, so the n-well
* follows the higher of the two to keep every p+ junction reverse biased
XWA well boot VDDH well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWB well VDDH boot well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate drive of the output switch, latched on boot
XGN gate on  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHN hold off VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP gate hold boot well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHP hold gate boot well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output switch and pull-down
XPO OUTH gate boot well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND OUTH off  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends safrix_boost
