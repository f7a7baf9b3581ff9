* ==============================================================================
* safrix_conveyor.spice      Row current conveyor, regulated cascode
* ==============================================================================

.subckt safrix_conveyor X XS Y Z IBIAS VDD VSS

* ------------------------------------------------------------------------------
* Bias from IBIAS (3 uA)
* ------------------------------------------------------------------------------

* reference
* 48 kohm degeneration, so the standing sinks keep a low gm within 0.35 V
XMNB   IBIAS IBIAS nbs    VSS sky130_fd_pr__nfet_01v8     w=4     l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
XRNB   nbs   VSS   VSS        sky130_fd_pr__res_high_po   w=0.35  l=47

* sink gate filter
* 190 kohm and 1.8 pF (460 kHz) keep reference noise off the X-side sink,
* whose path to Z is slowed by the mirror pole while the Z-side sink is not
XRNF   IBIAS nbf   VSS        sky130_fd_pr__res_high_po   w=0.35  l=190
XCNF   nbf   VSS              sky130_fd_pr__cap_mim_m3_1  w=30    l=30

* PMOS bias, tail and second-stage gate
XMNT   pcas  IBIAS nts    VSS sky130_fd_pr__nfet_01v8     w=4     l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
XRNT   nts   VSS   VSS        sky130_fd_pr__res_high_po   w=0.35  l=47
* wide, so the tail and second stage stay saturated at ss_cold
XMPB   pb    pb    VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=8     l=2   ad=2.32  as=2.32  pd=16.58 ps=16.58
* 0.24 V below pb for the second-stage cascode
XRPA   pb    pcas  VSS        sky130_fd_pr__res_high_po   w=0.35  l=80

* mirror cascode gate, 1.5 uA
* diode plus 280 kohm, which splits the mirror headroom between P1 and P1C
* over 2 to 16 uA at every corner
XMNC   pc    IBIAS ncs    VSS sky130_fd_pr__nfet_01v8     w=2     l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58
XRNC   ncs   VSS   VSS        sky130_fd_pr__res_high_po   w=0.35  l=94
XMPC   pcd   pcd   VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=4     l=2   ad=1.16  as=1.16  pd=8.58  ps=8.58
XRPD   pcd   pc    VSS        sky130_fd_pr__res_high_po   w=0.35  l=280
* 0.8 pF holds pc against the kick from the cascode gates at each current
* step; 1.8 pF or none leaves a slow tail past 300 ns at one corner or another
XCPC   pc    VDD              sky130_fd_pr__cap_mim_m3_1  w=20    l=20

* ------------------------------------------------------------------------------
* Standing current, 3 uA in at X and out at Z
* ------------------------------------------------------------------------------

* matched to the reference, 0.15 V degeneration
XMSX   X     nbf   sxs    VSS sky130_fd_pr__nfet_01v8     w=4     l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
XRSX   sxs   VSS   VSS        sky130_fd_pr__res_high_po   w=0.35  l=47
XMSZ   Z     nbf   szs    VSS sky130_fd_pr__nfet_01v8     w=4     l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
XRSZ   szs   VSS   VSS        sky130_fd_pr__res_high_po   w=0.35  l=47

* ------------------------------------------------------------------------------
* Regulating amplifier
* ------------------------------------------------------------------------------

* first stage, 8 uA tail
* The amplifier's noise at X reaches G through the replica's input resistor,
* which the sense-node reference does not cancel, so the tail is twice the
* first cut's for half the input noise power.
XMPT   tail  pb    VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=21.33 l=2   ad=6.19  as=6.19  pd=43.24 ps=43.24
* The pair sits in one well tied to the tail. With the well on VDD, the
* ripple moved the tail through body effect and the 0.6 pF gate charge
* pushed about 1 nA/mV into the sensed bus.
XMIS   ny    XS    tail   tail sky130_fd_pr__pfet_01v8_lvt w=30    l=4   ad=8.7   as=8.7   pd=60.58 ps=60.58
XMIY   o1    Y     tail   tail sky130_fd_pr__pfet_01v8_lvt w=30    l=4   ad=8.7   as=8.7   pd=60.58 ps=60.58
* lvt loads, so ny leaves the pair 0.2 V of drain headroom at ff_hot
XMLS   ny    ny    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=8     l=4   ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLY   o1    ny    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=8     l=4   ad=2.32  as=2.32  pd=16.58 ps=16.58

* second stage, 6 uA
* cascoded load, so VDD does not reach the cascode gate through its output conductance
XMP3   p3d   pb    VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=16    l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58
XMP3C  gate  pcas  p3d    VDD sky130_fd_pr__pfet_01v8_lvt w=16    l=1   ad=4.64  as=4.64  pd=32.58 ps=32.58
* same current density as the loads, so o1 sits at ny and the offset stays small
XMN3   gate  o1    VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=12    l=4   ad=3.48  as=3.48  pd=24.58 ps=24.58

* drain feedthrough
* No capacitor from VDD into o1. The drawn cell couples about 8 fF of VDD and
* its bias nodes into o1, and an added 3 to 6 fF lowers the X ripple at one
* corner and raises it at another when extracted.

* Miller compensation
* 1.57 pF with 22.6 kohm, whose left-half-plane zero offsets the X pole at low
* input current. A saturated pixel on the read row (FD at ground, M5 off)
* leaves X on the standing current alone with no M5 across the bus, the
* worst case: 1.16 pF with 17 kohm left 55 degrees there at ff_hot. Keep the
* resistor short, because a 45 um one with 0.3 pF gave a second crossover
* near 50 MHz at ss_cold, and 34 kohm with the 8 uA tail lost all margin
* above 12 uA there.
XRZ    gate  cz    VSS        sky130_fd_pr__res_high_po   w=0.35  l=22
XCC    cz    o1               sky130_fd_pr__cap_mim_m3_1  w=28    l=28

* ------------------------------------------------------------------------------
* Input cascode and mirror to Z
* ------------------------------------------------------------------------------

* lvt and wide, so the gate stays below 1.1 V at ss_cold up to 16 uA input
XMC    drain gate  X      VSS sky130_fd_pr__nfet_01v8_lvt w=20    l=1   ad=5.8   as=5.8   pd=40.58 ps=40.58

* mirror pole, with the 3 pF of the mirror gates
XCD    drain VDD              sky130_fd_pr__cap_mim_m3_1  w=10    l=10

* wide-swing cascode mirror, gain 1
* L 3 um, so the mirror devices stay saturated at 24 uA (two M5 fingers) with
* half the gate area on the drain node; at L 6 um they left saturation at the
* top of the swing and the row settled with a slow tail. No source resistors,
* because short poly resistors mismatch by several percent and the headroom
* allows no long ones
XMP1   m1d   drain VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=30    l=3   ad=8.7   as=8.7   pd=60.58 ps=60.58
XMP1C  drain pc    m1d    VDD sky130_fd_pr__pfet_01v8_lvt w=40    l=2   ad=11.6  as=11.6  pd=80.58 ps=80.58
XMP2   m2d   drain VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=30    l=3   ad=8.7   as=8.7   pd=60.58 ps=60.58
XMP2C  Z     pc    m2d    VDD sky130_fd_pr__pfet_01v8_lvt w=40    l=2   ad=11.6  as=11.6  pd=80.58 ps=80.58

* ripple cancel at Z
* The ground-side capacitance of the drain node (XMC junction and overlap) and
* the well junction of XMP2C put VDD ripple into Z, which a capacitor from m2d
* to VSS takes back out of the Z branch. 6.5 um square gives the lowest worst
* case of the Z ripple at 5 uA and at the dark current over the corners on the
* extracted netlist; it cancels parasitics, so it must follow any change of
* the drawing.
XCAN   m2d   VSS              sky130_fd_pr__cap_mim_m3_1  w=6.5   l=6.5

.ends safrix_conveyor
