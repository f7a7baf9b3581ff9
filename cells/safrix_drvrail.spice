* ==============================================================================
* safrix_drvrail.spice      RST and TX driver supply regulated from VDDH
* ==============================================================================

* OUT is twice REF, 2.43 to 2.46 V over the corners with the amplifier's
* offset. The boosted levels are 1.3 to 1.4 times OUT, so they no longer
* follow VDDH. The bias is taken from REF, so the cell needs no start-up
* circuit.
.subckt safrix_drvrail OUT REF VDDH VSS

* ------------------------------------------------------------------------------
* Reference filter
* ------------------------------------------------------------------------------

* REF is shared with the conveyor rail, so the kicks that the pair couples
* back from the RST edges are kept off it by a 100 kohm and 2 pF filter
XRF    REF   refq  VSS         sky130_fd_pr__res_high_po      w=0.35 l=100
XCF    refq  VSS               sky130_fd_pr__cap_mim_m3_1     w=32   l=32

* ------------------------------------------------------------------------------
* Bias from REF
* ------------------------------------------------------------------------------

* native follower onto 500 kohm, about 2 uA
XMB    pbias REF   rb     VSS  sky130_fd_pr__nfet_05v0_nvt    w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58
XRB    rb    VSS   VSS         sky130_fd_pr__res_high_po      w=0.35 l=500
* long, for output resistance with the drains 1 V apart
XMPB   pbias pbias VDDH   VDDH sky130_fd_pr__pfet_g5v0d10v5   w=2    l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMPM   nbias pbias VDDH   VDDH sky130_fd_pr__pfet_g5v0d10v5   w=2    l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNB   nbias nbias VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5   w=2    l=8   ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* tail twelve times the reference
XMNT   tail  nbias VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5   w=24   l=8   ad=6.96  as=6.96  pd=48.58 ps=48.58
* native pair, so the tail keeps about 1 V of headroom with the inputs at 1.2 V
XMIR   amp   refq  tail   VSS  sky130_fd_pr__nfet_05v0_nvt    w=10   l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58
XMIF   mir   fb    tail   VSS  sky130_fd_pr__nfet_05v0_nvt    w=10   l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58
* short loads keep the gain low, so the amplifier's pole stays above the
* crossover that the output capacitor sets
XMLF   mir   mir   VDDH   VDDH sky130_fd_pr__pfet_g5v0d10v5   w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMLR   amp   mir   VDDH   VDDH sky130_fd_pr__pfet_g5v0d10v5   w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Gate buffer
* ------------------------------------------------------------------------------

* native follower with a sink of five times the reference drives the pass
* gate from a low impedance, so the gate pole sits far above the crossover
XMFB   VDDH  amp   gate   VSS  sky130_fd_pr__nfet_05v0_nvt    w=10   l=1   ad=2.9   as=2.9   pd=20.58 ps=20.58
XMFS   gate  nbias VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5   w=10   l=8   ad=2.9   as=2.9   pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Pass device and divider
* ------------------------------------------------------------------------------

* 5 V pfet, source on VDDH
* 60 um wide returns the charge of an all-rows RST edge well within the pulse,
* and keeps the crossover at 150 uA of load under the amplifier's pole
XMP    OUT   gate  VDDH   VDDH sky130_fd_pr__pfet_g5v0d10v5   w=20   l=0.5 ad=5.8   as=5.8   pd=40.58 ps=40.58 m=3

* four 100 kohm units, two above fb
XR1A   OUT   d1    VSS         sky130_fd_pr__res_high_po      w=0.35 l=100
XR1B   d1    fb    VSS         sky130_fd_pr__res_high_po      w=0.35 l=100
XR2A   fb    d2    VSS         sky130_fd_pr__res_high_po      w=0.35 l=100
XR2B   d2    VSS   VSS         sky130_fd_pr__res_high_po      w=0.35 l=100

* decoupling, about 310 pF
* It holds the droop of the all-rows RST edge near 0.3 V and is the loop's
* dominant pole.
XCO    OUT   VSS               sky130_fd_pr__cap_mim_m3_1     w=140  l=140 m=8

.ends safrix_drvrail
