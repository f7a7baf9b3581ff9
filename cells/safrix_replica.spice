* ==============================================================================
* safrix_replica.spice      M5 replica and its drain-hold amplifier
* ==============================================================================
.subckt safrix_replica IN XS VCX G GR IREP VDD VDDH VSS

* VDD is kept in the port list only; no device of the cell uses it

* replica of M5
* Two fingers of M5's W and L exactly, so both sit in the same model bin. The
* gate is its own port (GR, tied to G outside) so the loop can be opened where
* the load is 20 fF.
XMRA  IN    GR    VSS   VSS   sky130_fd_pr__nfet_05v0_nvt    w=0.8  l=4    ad=0.23  as=0.23  pd=2.18  ps=2.18
XMRB  IN    GR    VSS   VSS   sky130_fd_pr__nfet_05v0_nvt    w=0.8  l=4    ad=0.23  as=0.23  pd=2.18  ps=2.18

* input damping
* IN carries no added capacitance, because the amplifier noise reaches G as
* (gds + g_IN + jw C_IN)/gm of the replica. At 2 uA the replica's gds is below
* 1 uS, so the resistor to VCX keeps the IN pole near 9 MHz instead. It carries
* only offset current, and it holds IN at VCX with no input current. 25 kohm
* with two replica fingers keeps gm R, and so the loop's crossover, at every
* current; 50 kohm raised it at the top of the swing and the row settled late.
XRIN  IN    VCX   VSS   sky130_fd_pr__res_high_po      w=0.35 l=27.5

* bias
* Both cascode gates sit on PB, one PMOS drop below VDDH, so a tone on VDD no
* longer reaches G through them. XMC keeps the 1.8 V mirror drain in the DDS
* amplifier between 0.37 V (ss_cold) and 1.2 V (ff_hot).
XMC   PB    PB    IREP  VSS   sky130_fd_pr__nfet_g5v0d10v5   w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMB   PB    PB    VDDH  VDDH  sky130_fd_pr__pfet_g5v0d10v5   w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* input stage
* 24 uA tail, the only 5 V device of the stage. The rest of the stage stays
* below 1.7 V, so the pair and loads are 1.8 V devices, which match far better
* per area than the 5 V ones.
XMT   TAIL  PB    VDDH  VDDH  sky130_fd_pr__pfet_g5v0d10v5   w=24   l=2    ad=6.96  as=6.96  pd=48.58 ps=48.58
* 80 um2 per side, short and wide for gm. The replica amplifier's offset
* moves the row's gain by about 0.4 %/mV with two replica fingers, and at
* 40 um2 it set most of the row-to-row gain spread.
XM1   Y     IN    TAIL  TAIL  sky130_fd_pr__pfet_01v8        w=80   l=1    ad=11.6  as=13.05 pd=8.8   ps=28.7
XM2   D2    XS    TAIL  TAIL  sky130_fd_pr__pfet_01v8        w=80   l=1    ad=11.6  as=13.05 pd=8.8   ps=28.7
* 32 um2 loads, long so their offset is divided by the gm ratio, two fingers
XM3   D2    D2    VSS   VSS   sky130_fd_pr__nfet_01v8        w=4    l=8    ad=0.58  as=1.16  pd=1.2   ps=6.3
XM4   Y     D2    VSS   VSS   sky130_fd_pr__nfet_01v8        w=4    l=8    ad=0.58  as=1.16  pd=1.2   ps=6.3

* output stage
* 40 uA, sets the rising slew of G into CC and CL. The 5 V cascode, gate on
* PB, keeps the 1.8 V device below VDD while G rises to VDDH.
XM6   G6    Y     VSS   VSS   sky130_fd_pr__nfet_01v8        w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58
XM6C  G     PB    G6    VSS   sky130_fd_pr__nfet_g5v0d10v5   w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58
XM7   G     PB    VDDH  VDDH  sky130_fd_pr__pfet_g5v0d10v5   w=40   l=2    ad=11.6  as=11.6  pd=80.58 ps=80.58

* compensation
* CC (1.25 pF) sets the loop crossover over 2 to 24 uA. RZ (12.6 kohm) puts the
* zero near 10 MHz, so any doublet dies in tens of ns and the loop keeps its
* margin at 2 to 4 uA at ss_cold, where the 80 um2 pair's gm and gate load left
* 59 degrees with 9 kohm. CL (1 pF) bounds the wideband noise of the output
* stage at G. At 1.6 pF the top of the swing settled in 434 and 457 ns at the
* ff crossings (VDD 1.62 V, and R and C high).
XRZ   Y     YZ    VSS   sky130_fd_pr__res_high_po      w=0.35 l=14
XCC   YZ    G     sky130_fd_pr__cap_mim_m3_1   w=25  l=25
XCL   G     VSS   sky130_fd_pr__cap_mim_m3_1   w=22  l=22

.ends safrix_replica
