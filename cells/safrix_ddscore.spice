* ==============================================================================
* safrix_ddscore.spice      DDS capacitors, switches and clock drivers
* ==============================================================================
.subckt safrix_ddscore G VREF XP XN OUTP OUTN PAZ PR PS VDD VDDH VSS

* quiet driver supply
* The switches inject a charge set by their gate high level, so every 1.8 V
* driver of the cell runs from VQ, VDD through one RC pole near 160 kHz. It
* takes a 1 MHz supply tone down about 6 times and is within 50 mV of its
* final level 5 us after the ramp. The first read after power-up therefore
* settles up to 60 ns later. CQ keeps the edge droop of a read below 8 mV.
XRQ   VDD   VQ    VSS   sky130_fd_pr__res_high_po      w=0.35 l=110
XCQ1  VQ    VSS   sky130_fd_pr__cap_mim_m3_1   w=50  l=50
XCQ2  VQ    VSS   sky130_fd_pr__cap_mim_m3_1   w=50  l=50

* VQ bleed
* RB holds VQ about 2 % (40 mV at ff_hot) below VDD, so that a driver output
* kicked past VQ on its input's edge stays within VDD of the other rail.
XRB   VQ    VSS   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=780

* clock buffers
XIA1  PAZB  PAZ   VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XIA2  PAZB  PAZ   VQ    VQ    sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XIA3  PAZD  PAZB  VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XIA4  PAZD  PAZB  VQ    VQ    sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XIR1  PRB   PR    VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XIR2  PRB   PR    VQ    VQ    sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XIR3  PRD   PRB   VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XIR4  PRD   PRB   VQ    VQ    sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XIS1  PSB   PS    VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XIS2  PSB   PS    VQ    VQ    sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XIS3  PSD   PSB   VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XIS4  PSD   PSB   VQ    VQ    sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26

* clock node loads
* About 50 fF a node against the drivers' own gate-drain capacitance, which
* otherwise kicks a minimum-size output 50 to 70 mV past its rail.
XLAB  PAZB  VSS   sky130_fd_pr__cap_mim_m3_1   w=5   l=5
XLAD  PAZD  VSS   sky130_fd_pr__cap_mim_m3_1   w=5   l=5
XLRB  PRB   VSS   sky130_fd_pr__cap_mim_m3_1   w=5   l=5
XLRD  PRD   VSS   sky130_fd_pr__cap_mim_m3_1   w=5   l=5
XLSB  PSB   VSS   sky130_fd_pr__cap_mim_m3_1   w=5   l=5
XLSD  PSD   VSS   sky130_fd_pr__cap_mim_m3_1   w=5   l=5
XLNB  SAMPB VSS   sky130_fd_pr__cap_mim_m3_1   w=5   l=5
XLN   SAMP  VSS   sky130_fd_pr__cap_mim_m3_1   w=5   l=5

* sample enable, PR or PS
XNO1  SAMPB PR    VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XNO2  SAMPB PS    VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XNO3  NORM  PR    VQ    VQ    sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
XNO4  SAMPB PS    NORM  VQ    sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94  ps=3.94
XNO5  SAMP  SAMPB VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XNO6  SAMP  SAMPB VQ    VQ    sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26

* level shifter to VDDH
* wide pull-downs overpower the 1 um PMOS latch at VDD 1.62 V
XLN1  LA    SAMP  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5   w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XLN2  LB    SAMPB VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5   w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XLP1  LA    LB    VDDH  VDDH  sky130_fd_pr__pfet_g5v0d10v5   w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
XLP2  LB    LA    VDDH  VDDH  sky130_fd_pr__pfet_g5v0d10v5   w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
XLI1  SH    LA    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5   w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42
XLI2  SH    LA    VDDH  VDDH  sky130_fd_pr__pfet_g5v0d10v5   w=0.84 l=0.5  ad=0.24  as=0.24  pd=2.26  ps=2.26
XLI3  SHB   SH    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5   w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42
XLI4  SHB   SH    VDDH  VDDH  sky130_fd_pr__pfet_g5v0d10v5   w=0.84 l=0.5  ad=0.24  as=0.24  pd=2.26  ps=2.26

* plate preset
* A reset window that opens on a plate far below G holds G back while it
* slews, and the replica loop then overshoots and settles late. PSET ties the
* plate to VDD, near G's reset level, from the auto-zero after a signal read
* (or the end of the initial reset) until the reset window opens. HOLD is set
* by PR and cleared as PAZ falls, so a held reset sample is never preset.
XHN1  HOLD  PAZB  VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XHN2  HOLD  HOLDB VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XHP1  HN1   PAZB  VQ    VQ    sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XHP2  HOLD  HOLDB HN1   VQ    sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XHN3  HOLDB PR    VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XHN4  HOLDB HOLD  VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XHP3  HN2   PR    VQ    VQ    sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XHP4  HOLDB HOLD  HN2   VQ    sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26

* preset enable, PAZ and not HOLD and not PR
* PR enters directly, so the preset lets go as the window opens, ahead of HOLD
XKN1  PSET  PAZB  VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XKN2  PSET  HOLD  VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XKN3  PSET  PR    VSS   VSS   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XKP1  KN1   PAZB  VQ    VQ    sky130_fd_pr__pfet_01v8   w=1.26 l=0.15 ad=0.37  as=0.37  pd=3.1   ps=3.1
XKP2  KN2   HOLD  KN1   VQ    sky130_fd_pr__pfet_01v8   w=1.26 l=0.15 ad=0.37  as=0.37  pd=3.1   ps=3.1
XKP3  PSET  PR    KN2   VQ    sky130_fd_pr__pfet_01v8   w=1.26 l=0.15 ad=0.37  as=0.37  pd=3.1   ps=3.1

* latch node loads, as the clock nodes
* PSET carries none, because it follows the 50 PAZ toggles of the initial
* reset, and a load there pulls VQ down before the first read.
XLHO  HOLD  VSS   sky130_fd_pr__cap_mim_m3_1   w=5   l=5
XLHB  HOLDB VSS   sky130_fd_pr__cap_mim_m3_1   w=5   l=5

* preset gate driver
* XMD pulls PG to ground while PSET is high, against the weak XMU, which
* holds PG at VDDH otherwise. A gate held only at VQ leaks about 0.4 nA from
* a plate 0.23 V above VDD at ff, 85 C, VDD 1.62 V. 1.3 to 2 uA flows while
* the preset runs.
XMD   PG    PSET  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5   w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMU   PG    VSS   VDDH  VDDH  sky130_fd_pr__pfet_g5v0d10v5   w=0.42 l=20   ad=0.12  as=0.12  pd=1.42  ps=1.42

* preset switch
* The well sits on VDD, so the switch keeps its overdrive at ss and -40 C
* with VDDH high, and its source junction stays off whichever supply rises
* first. A held plate can sit 0.23 V above VDD at 1.62 V, which leaks a few
* pA at 85 C. 2 um wide, so the plate reaches VDD within 0.5 us at ss_cold,
* and the preset has at least 1.0 us.
XPP   CPL   PG    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5   w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* G input switch
* RG (2 kohm) and the switch put the plate a few ns behind G, so G's own loop
* is the only slow pole of the sampled path. The switch gates are small for
* little signal-dependent charge, and twice the first cut's width, so the
* 2.1 pF plate still tracks G at the top of the swing at ss_cold; the injected
* charge per volt of plate is half the first cut's.
XRG   G     GS    VSS   sky130_fd_pr__res_high_po      w=0.35 l=2
XTN   GS    SH    CPL   VSS   sky130_fd_pr__nfet_g5v0d10v5   w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XTP   GS    SHB   CPL   VDDH  sky130_fd_pr__pfet_g5v0d10v5   w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

* reference side switches
* 0.5 um long to keep the subthreshold leak of the floating plate low at 85 C
XNR   VREF  PRD   CNL   VSS   sky130_fd_pr__nfet_01v8   w=0.84 l=0.5  ad=0.24  as=0.24  pd=2.26  ps=2.26
XNS   VSS   PSD   CNL   VSS   sky130_fd_pr__nfet_01v8   w=0.84 l=0.5  ad=0.24  as=0.24  pd=2.26  ps=2.26

* auto-zero switches
* low-Vt, so the switch still conducts at 0.9 V with VDD at 1.62 V and -40 C.
* The PMOS wells sit on VQ with their gates, so VDD does not reach XP and XN
* through the well junctions.
XAPN  OUTP  PAZD  XP    VSS   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XAPP  OUTP  PAZB  XP    VQ    sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
XANN  OUTN  PAZD  XN    VSS   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XANP  OUTN  PAZB  XN    VQ    sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58

* sampling capacitors
* four separate 16 um units per capacitor, CS and CF alike, for ratio matching.
* About 2.1 pF each, four times the first cut, for the kT/C terms and for the
* plate's RC, which filters G's wideband noise.
XCP1  CPL   XP    sky130_fd_pr__cap_mim_m3_1   w=16 l=16
XCP2  CPL   XP    sky130_fd_pr__cap_mim_m3_1   w=16 l=16
XCP3  CPL   XP    sky130_fd_pr__cap_mim_m3_1   w=16 l=16
XCP4  CPL   XP    sky130_fd_pr__cap_mim_m3_1   w=16 l=16
XCN1  CNL   XN    sky130_fd_pr__cap_mim_m3_1   w=16 l=16
XCN2  CNL   XN    sky130_fd_pr__cap_mim_m3_1   w=16 l=16
XCN3  CNL   XN    sky130_fd_pr__cap_mim_m3_1   w=16 l=16
XCN4  CNL   XN    sky130_fd_pr__cap_mim_m3_1   w=16 l=16

* feedback capacitors
XFP1  OUTP  XP    sky130_fd_pr__cap_mim_m3_1   w=16 l=16
XFP2  OUTP  XP    sky130_fd_pr__cap_mim_m3_1   w=16 l=16
XFP3  OUTP  XP    sky130_fd_pr__cap_mim_m3_1   w=16 l=16
XFP4  OUTP  XP    sky130_fd_pr__cap_mim_m3_1   w=16 l=16
XFN1  OUTN  XN    sky130_fd_pr__cap_mim_m3_1   w=16 l=16
XFN2  OUTN  XN    sky130_fd_pr__cap_mim_m3_1   w=16 l=16
XFN3  OUTN  XN    sky130_fd_pr__cap_mim_m3_1   w=16 l=16
XFN4  OUTN  XN    sky130_fd_pr__cap_mim_m3_1   w=16 l=16

.ends safrix_ddscore
