* ==============================================================================
* safrix_rail.spice      Conveyor supply regulated from VDDH
* ==============================================================================

* REF is 1.20 V and OUT is 1.5 times REF (1.80 V). The bias is taken from
* REF, so the cell needs no start-up circuit.
.subckt safrix_rail OUT REF VDDH VSS

* ------------------------------------------------------------------------------
* Bias from REF
* ------------------------------------------------------------------------------

* native follower onto 500 kohm, about 2 uA
* native, so the current depends little on the threshold corner
XMB    pbias REF   rb     VSS  sky130_fd_pr__nfet_05v0_nvt    w=1    l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58
XRB    rb    VSS   VSS         sky130_fd_pr__res_high_po      w=0.35 l=500
* long, for output resistance with the drains 1 V apart
XMPB   pbias pbias VDDH   VDDH sky130_fd_pr__pfet_g5v0d10v5   w=2    l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMPM   nbias pbias VDDH   VDDH sky130_fd_pr__pfet_g5v0d10v5   w=2    l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNB   nbias nbias VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5   w=2    l=8   ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* 6 uA tail, three times the reference
XMNT   tail  nbias VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5   w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
* native pair, so the tail keeps about 1 V of headroom with the inputs at 1.2 V
XMIR   mir   REF   tail   VSS  sky130_fd_pr__nfet_05v0_nvt    w=10   l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58
XMIF   gate  fb    tail   VSS  sky130_fd_pr__nfet_05v0_nvt    w=10   l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58
* loads referred to VDDH, so their current does not follow its ripple
XMLR   mir   mir   VDDH   VDDH sky130_fd_pr__pfet_g5v0d10v5   w=2    l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58
XMLF   gate  mir   VDDH   VDDH sky130_fd_pr__pfet_g5v0d10v5   w=2    l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58

* dominant pole
* About 5 pF to VSS puts the crossover near 0.8 MHz and holds down the ripple
* that the pass device couples into the gate from its drain. A smaller one
* (1.6 pF) gave 56 degrees of margin.
XCG    gate  VSS               sky130_fd_pr__cap_mim_m3_1     w=50   l=50

* ------------------------------------------------------------------------------
* Pass device and divider
* ------------------------------------------------------------------------------

* native follower, drain on VDDH
* 80 um wide, so the read step of both conveyors to 20 uA each (two M5
* fingers) moves its gate little
XMP    VDDH  gate  OUT    VSS  sky130_fd_pr__nfet_05v0_nvt    w=10   l=2   ad=2.9   as=2.9   pd=20.58 ps=20.58 m=8

* six 100 kohm units, two above fb
XR1A   OUT   d1    VSS         sky130_fd_pr__res_high_po      w=0.35 l=100
XR1B   d1    fb    VSS         sky130_fd_pr__res_high_po      w=0.35 l=100
XR2A   fb    d2    VSS         sky130_fd_pr__res_high_po      w=0.35 l=100
XR2B   d2    d3    VSS         sky130_fd_pr__res_high_po      w=0.35 l=100
XR2C   d3    d4    VSS         sky130_fd_pr__res_high_po      w=0.35 l=100
XR2D   d4    VSS   VSS         sky130_fd_pr__res_high_po      w=0.35 l=100

* decoupling, about 58 pF
* 39 pF with the 40 um follower moved X by 2.4 mV at ff_hot on that step
XCO    OUT   VSS               sky130_fd_pr__cap_mim_m3_1     w=170  l=170

.ends safrix_rail
