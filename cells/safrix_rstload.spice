* ==============================================================================
* safrix_rstload.spice      RST drivers and lines of the other rows
* ==============================================================================

* Step 1 of a read pulses the RST line of every row together. The slice holds
* two of the array's 50 rows, so this cell stands for the other 48 on the
* driver rail: the safrix_boost circuit with every device 48 times, and each
* row's line as 0.6 pF. IN takes the RST timing of row 0.
.subckt safrix_rstload IN VDD VDRV VSS

* input inverter
XIN inb IN VSS VSS   sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  m=48
XIP inb IN VDD VDD   sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26  m=48

* level shift to the rail
XNA na IN  VSS VSS   sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  m=48
XNB nb inb VSS VSS   sky130_fd_pr__nfet_g5v0d10v5  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  m=48
XPA na nb  VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42  ps=1.42  m=48
XPB nb na  VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42  ps=1.42  m=48

* rail buffers
XONN on  na VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58  m=48
XONP on  na VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58  m=48
XOFN off nb VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58  m=48
XOFP off nb VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58  m=48

* bottom plate drive
XD1N dly on  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   ad=0.12 as=0.12 pd=1.42  ps=1.42  m=48
XD1P dly on  VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   ad=0.12 as=0.12 pd=1.42  ps=1.42  m=48
XBTN bot dly VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   ad=0.12 as=0.12 pd=1.42  ps=1.42  m=48
XBTP bot dly VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58  m=48

* bootstrap capacitors, 1 pF a row
XCB boot bot sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=48

* boot precharge, clamp and n-well switch
XPP boot line VDRV well sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58  m=48
XPC VDRV VDRV boot well sky130_fd_pr__pfet_g5v0d10v5 w=20   l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58 m=48
XWA well boot VDRV well sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  m=48
XWB well VDRV boot well sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  m=48

* gate drive of the output switches
XGN gate on  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58  m=48
XHN hold off VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58  m=48
XGP gate hold boot well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42  m=48
XHP hold gate boot well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42  m=48

* output switches and pull-downs
XPO line gate boot well sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  m=48
XND line off  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58  m=48

* RST lines, 0.6 pF a row with their M0 gates
XCL line VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 m=48

.ends safrix_rstload
