* ==============================================================================
* safrix_replica.spice      M5 replica and its drain-hold amplifier
* ==============================================================================
.subckt safrix_replica IN VCX G GR IREP VDD VDDH VSS

* replica of M5
* W and L of M5 exactly, so both sit in the same model bin. The gate is its own
* port (GR, tied to G outside) so the loop can be opened where the load is 10 fF.
XMR   IN    GR    VSS   VSS   sky130_fd_pr__nfet_05v0_nvt    w=0.8  l=4    ad=0.23  as=0.23  pd=2.18  ps=2.18

* input node capacitance
* 2.45 pF keeps IN integrating above about 2.5 MHz even at 16 uA, where the
* replica's own conductance reaches 45 uS, so the loop crossover moves less
* than 2x over the current range.
XCIN  IN    VSS   sky130_fd_pr__cap_mim_m3_1   w=35  l=35

* bias
* gate at VDD keeps the 1.8 V mirror drain below VDD
XMC   PB    VDD   IREP  VSS   sky130_fd_pr__nfet_g5v0d10v5   w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMB   PB    PB    VDDH  VDDH  sky130_fd_pr__pfet_g5v0d10v5   w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* input stage
* 16 uA tail, the only 5 V device of the stage. The rest of the stage stays
* below 1.7 V, so the pair and loads are 1.8 V devices, which match far better
* per area than the 5 V ones (1.2 mV sigma here against 2.6 mV with 80 um2
* 5 V inputs).
XMT   TAIL  PB    VDDH  VDDH  sky130_fd_pr__pfet_g5v0d10v5   w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58
* 40 um2 per side, four fingers with shared drains to keep Y light
XM1   Y     IN    TAIL  TAIL  sky130_fd_pr__pfet_01v8        w=20   l=2    ad=2.9   as=4.35  pd=2.4   ps=14.3
XM2   D2    VCX   TAIL  TAIL  sky130_fd_pr__pfet_01v8        w=20   l=2    ad=2.9   as=4.35  pd=2.4   ps=14.3
* 32 um2 loads, long so their offset is divided by the gm ratio, two fingers
XM3   D2    D2    VSS   VSS   sky130_fd_pr__nfet_01v8        w=4    l=8    ad=0.58  as=1.16  pd=1.2   ps=6.3
XM4   Y     D2    VSS   VSS   sky130_fd_pr__nfet_01v8        w=4    l=8    ad=0.58  as=1.16  pd=1.2   ps=6.3

* input keeper
* With no input current the replica still leaks through its native channel at
* G near 0 V, and IN would sink to ground. XMK holds IN a few tens of mV below
* VCX instead, so the loop restarts without a large IN overshoot. XMK is 1/48
* of the diode, so at IN = VCX it passes about 5 nA, a constant offset current.
* The 0.25 uA diode current flows into VCX.
XMKB  VK    PB    VDDH  VDDH  sky130_fd_pr__pfet_g5v0d10v5   w=0.5  l=4    ad=0.15  as=0.15  pd=1.58  ps=1.58
XMKD  VK    VK    VCX   VSS   sky130_fd_pr__nfet_01v8        w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58
XMK   VDD   VK    IN    VSS   sky130_fd_pr__nfet_01v8        w=0.42 l=4    ad=0.12  as=0.12  pd=1.42  ps=1.42

* output stage
* 20 uA, sets the G pole with CS attached. The 5 V cascode, gate at VDD, keeps
* the 1.8 V device below VDD while G rises to VDDH.
XM6   G6    Y     VSS   VSS   sky130_fd_pr__nfet_01v8        w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XM6C  G     VDD   G6    VSS   sky130_fd_pr__nfet_g5v0d10v5   w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58
XM7   G     PB    VDDH  VDDH  sky130_fd_pr__pfet_g5v0d10v5   w=20   l=2    ad=5.8   as=5.8   pd=40.58 ps=40.58

* compensation
* RZ (160 kohm) sets the mid-band gain, gm1 RZ near 12, above the 1 MHz zero.
* A lower zero adds phase margin but lengthens the settling tail after a
* current step, whose time constant is RZ CC.
XRZ   Y     YZ    VSS   sky130_fd_pr__res_high_po      w=0.35 l=160
XCC   YZ    G     sky130_fd_pr__cap_mim_m3_1   w=22  l=22

.ends safrix_replica
