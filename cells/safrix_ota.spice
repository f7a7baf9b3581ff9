* ==============================================================================
* safrix_ota.spice      Folded-cascode DDS amplifier, SC CMFB
* ==============================================================================
.subckt safrix_ota XP XN OUTP OUTN VCM PAZ CMC CMG IBIAS IREP VDD VSS

* reference
* IBIAS 10 uA sets 2 uA per um of width in the 1.8 V NMOS mirrors
XMB0  IBIAS IBIAS VSS   VSS   sky130_fd_pr__nfet_01v8   w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58
XMB1  PBIAS IBIAS VSS   VSS   sky130_fd_pr__nfet_01v8   w=2.5  l=1    ad=0.73  as=0.73  pd=5.58  ps=5.58
* wide PMOS mirrors keep the source drops near 0.15 V at -40 C
XMB2  PBIAS PBIAS VDD   VDD   sky130_fd_pr__pfet_01v8   w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
* 4 uA to the replica amplifier
XMB3  IREP  IBIAS VSS   VSS   sky130_fd_pr__nfet_01v8   w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58

* cascode bias
XMB4  VCN   PBIAS VDD   VDD   sky130_fd_pr__pfet_01v8   w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMB5  VCN   VCN   VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=4    ad=0.12  as=0.12  pd=1.42  ps=1.42
XMB6  VCP   VCP   VDD   VDD   sky130_fd_pr__pfet_01v8   w=0.42 l=2    ad=0.12  as=0.12  pd=1.42  ps=1.42
XMB7  VCP   IBIAS VSS   VSS   sky130_fd_pr__nfet_01v8   w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* CMFB target for the sink gates
* A quarter-scale copy of one fold (top source, cascode, half tail) feeds a
* diode matched to the sinks, so VBR is the sink gate voltage that balances the
* branch. The SC CMFB has no loop gain at DC, so any error here appears
* directly in the output common mode.
XMB8  RF    PBIAS VDD   VDD   sky130_fd_pr__pfet_01v8   w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMB8C VBR   VCP   RF    VDD   sky130_fd_pr__pfet_01v8   w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMB10 VBR   PBIAS VDD   VDD   sky130_fd_pr__pfet_01v8   w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMB9  VBR   VBR   VSS   VSS   sky130_fd_pr__nfet_01v8   w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XCBR  VBR   VSS   sky130_fd_pr__cap_mim_m3_1   w=10  l=10

* input pair
* PMOS because the inputs fall to about 0.5 V in the transfer phase, when both
* sampling capacitors step down together
* 16 uA tail
XMT   TAIL  PBIAS VDD   VDD   sky130_fd_pr__pfet_01v8   w=32   l=1    ad=9.28  as=9.28  pd=64.58 ps=64.58
XM1   FP    XP    TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt  w=20  l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58
XM2   FN    XN    TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt  w=20  l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58

* folded cascode
* 8 uA top sources, 16 uA sinks driven by the CMFB. The sink gates (CMG) and
* the CMFB capacitors (CMC) are separate ports, tied outside, so the common-mode
* loop can be opened at the gates.
XM3   SP    PBIAS VDD   VDD   sky130_fd_pr__pfet_01v8   w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
XM4   SN    PBIAS VDD   VDD   sky130_fd_pr__pfet_01v8   w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
XM5   OUTN  VCP   SP    VDD   sky130_fd_pr__pfet_01v8   w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58
XM6   OUTP  VCP   SN    VDD   sky130_fd_pr__pfet_01v8   w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58
XM7   OUTP  VCN   FP    VSS   sky130_fd_pr__nfet_01v8   w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XM8   OUTN  VCN   FN    VSS   sky130_fd_pr__nfet_01v8   w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XM9   FP    CMG   VSS   VSS   sky130_fd_pr__nfet_01v8   w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XM10  FN    CMG   VSS   VSS   sky130_fd_pr__nfet_01v8   w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* clock
XMI1  PAZB  PAZ   VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMI2  PAZB  PAZ   VDD   VDD   sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XLI   PAZB  VSS   sky130_fd_pr__cap_mim_m3_1   w=5   l=5

* switched-capacitor CMFB
* C1 stays on the outputs. C2 is refreshed to VCM and VBR while PAZ is low and
* shares its charge with C1 while PAZ is high, so C1 holds the level through the
* long hold.
XC1P  OUTP  CMC   sky130_fd_pr__cap_mim_m3_1   w=10  l=10
XC1N  OUTN  CMC   sky130_fd_pr__cap_mim_m3_1   w=10  l=10
XC2P  C2PT  C2PB  sky130_fd_pr__cap_mim_m3_1   w=7   l=7
XC2N  C2NT  C2NB  sky130_fd_pr__cap_mim_m3_1   w=7   l=7
* share phase, PAZ high
* low-Vt switches still conduct at mid-supply with VDD at 1.62 V and -40 C
XS1N  OUTP  PAZ   C2PT  VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XS1P  OUTP  PAZB  C2PT  VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.12  as=0.12  pd=1.42  ps=1.42
XS2N  OUTN  PAZ   C2NT  VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XS2P  OUTN  PAZB  C2NT  VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.12  as=0.12  pd=1.42  ps=1.42
XS3   CMC   PAZ   C2PB  VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XS4   CMC   PAZ   C2NB  VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
* refresh phase, PAZ low
XS5N  VCM   PAZB  C2PT  VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XS5P  VCM   PAZ   C2PT  VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.12  as=0.12  pd=1.42  ps=1.42
XS6N  VCM   PAZB  C2NT  VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XS6P  VCM   PAZ   C2NT  VDD   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.12  as=0.12  pd=1.42  ps=1.42
XS7   VBR   PAZB  C2PB  VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XS8   VBR   PAZB  C2NB  VSS   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

.ends safrix_ota
