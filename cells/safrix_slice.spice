* ==============================================================================
* safrix_slice.spice      Two by two slice of super pixels
* ==============================================================================

.subckt safrix_slice VDDB VDDS VDDL VDDM VDDG VDDH VSS VREG VRH VCX VCS PRE CAL VCM VREF IBC0 IBC1 IBD0 IBD1
+ COLSEL0 COLSEL1 FOOT0 FOOT1 FOOTB0 FOOTB1 RST0 RST1 TX01 TX02 TX03 TX04 TX11 TX12 TX13 TX14 SG0 SG1 SP0 SP1 SC0 SC1 SK0 SK1 PAZ0 PAZ1 PR0 PR1 PS0 PS1
+ PD001 PD002 PD003 PD004 PD011 PD012 PD013 PD014 PD101 PD102 PD103 PD104 PD111 PD112 PD113 PD114
+ OUTP0 OUTN0 OUTP1 OUTN1 VDRV

* The 1.8 V supply enters by block group (RST and TX drivers VDDB, DDS stages
* VDDS, level shifters VDDL, row muxes VDDM, gate level and feet VDDG). The
* pins are joined at the pad, and apart they let a supply tone be traced to
* the group it enters by. The conveyors and the drivers' boosted level run
* from their own rails on VDDH.

* super pixels
Xpix00 vrst0 rstl0 txl01 txl02 txl03 txl04 rowp0 colp0 PD001 PD002 PD003 PD004 VSS safrix_superpixel
Xpix01 vrst1 rstl0 txl11 txl12 txl13 txl14 rowp0 colp1 PD011 PD012 PD013 PD014 VSS safrix_superpixel
Xpix10 vrst0 rstl1 txl01 txl02 txl03 txl04 rowp1 colp0 PD101 PD102 PD103 PD104 VSS safrix_superpixel
Xpix11 vrst1 rstl1 txl11 txl12 txl13 txl14 rowp1 colp1 PD111 PD112 PD113 PD114 VSS safrix_superpixel

* column reset-drain buses
Xlsh0 COLSEL0 selh0 selhb0 VDDL VDDH VSS safrix_levelshift
Xcmux0 vrstm0 VRH selh0 selhb0 VDDH VSS safrix_colmux
Xvrst0 vrstm0 vrst0 VSS safrix_line squares=4.15 side=7.8
Xlsh1 COLSEL1 selh1 selhb1 VDDL VDDH VSS safrix_levelshift
Xcmux1 vrstm1 VRH selh1 selhb1 VDDH VSS safrix_colmux
Xvrst1 vrstm1 vrst1 VSS safrix_line squares=4.15 side=7.8

* quiet gate supplies
* The CONV gates and the foot gates are static through a read and draw only
* their edge charge, so their buffers run from filtered copies of VDD. Their
* ripple otherwise reaches G through the switch capacitance. The feet have a
* copy of their own, because a wide foot turning on pulls its level down by
* some tenths of a volt, which on a shared level moved the CONV gates between
* the two samples of a column's first read.
Xgate VDDG vgate VSS safrix_gatesupply
Xgatef VDDG vfoot VSS safrix_gatesupply

* column source buses and feet
Xbft0 FOOT0 footd0 vfoot VSS safrix_buffer
Xbfb0 FOOTB0 footbd0 vfoot VSS safrix_buffer
Xcload0 colp0 colf0 vrst0 VSS safrix_colload
Xfoot0 colf0 VCS footd0 footbd0 VDDG VSS safrix_colfoot
Xbft1 FOOT1 footd1 vfoot VSS safrix_buffer
Xbfb1 FOOTB1 footbd1 vfoot VSS safrix_buffer
Xcload1 colp1 colf1 vrst1 VSS safrix_colload
Xfoot1 colf1 VCS footd1 footbd1 VDDG VSS safrix_colfoot

* reset row lines
Xbrst0 RST0 rstd0 VDDB VDRV VSS safrix_boost
Xrstl0 rstd0 rstl0 VSS safrix_line squares=11.4 side=9.8
Xbrst1 RST1 rstd1 VDDB VDRV VSS safrix_boost
Xrstl1 rstd1 rstl1 VSS safrix_line squares=11.4 side=9.8

* transfer column lines
Xbtx01 TX01 txd01 VDDB VDRV VSS safrix_boost
Xtxl01 txd01 txl01 VSS safrix_line squares=8.3 side=6.9
Xbtx02 TX02 txd02 VDDB VDRV VSS safrix_boost
Xtxl02 txd02 txl02 VSS safrix_line squares=8.3 side=6.9
Xbtx03 TX03 txd03 VDDB VDRV VSS safrix_boost
Xtxl03 txd03 txl03 VSS safrix_line squares=8.3 side=6.9
Xbtx04 TX04 txd04 VDDB VDRV VSS safrix_boost
Xtxl04 txd04 txl04 VSS safrix_line squares=8.3 side=6.9
Xbtx11 TX11 txd11 VDDB VDRV VSS safrix_boost
Xtxl11 txd11 txl11 VSS safrix_line squares=8.3 side=6.9
Xbtx12 TX12 txd12 VDDB VDRV VSS safrix_boost
Xtxl12 txd12 txl12 VSS safrix_line squares=8.3 side=6.9
Xbtx13 TX13 txd13 VDDB VDRV VSS safrix_boost
Xtxl13 txd13 txl13 VSS safrix_line squares=8.3 side=6.9
Xbtx14 TX14 txd14 VDDB VDRV VSS safrix_boost
Xtxl14 txd14 txl14 VSS safrix_line squares=8.3 side=6.9

* conveyor rail
* The conveyors' current path takes its supply from VDDH through a regulator
* referenced to VREG, so the 1.8 V supply never reaches it.
Xrail vconv VREG VDDH VSS safrix_rail

* row buses, muxes, conveyors and DDS stages
Xrload0 rowp0 rowm0 VCS VSS safrix_rowload
Xbsg0 SG0 sgd0 VDDM VSS safrix_buffer
Xbsp0 SP0 spd0 VDDM VSS safrix_buffer
Xbsc0 SC0 scd0 vgate VSS safrix_buffer
Xbsk0 SK0 skd0 VDDM VSS safrix_buffer
Xrmux0 rowm0 x0 xs0 PRE CAL sgd0 spd0 scd0 skd0 VDDM VSS safrix_rowmux
Xconv0 x0 xs0 VCX z0 IBC0 vconv VSS safrix_conveyor
Xbpaz0 PAZ0 pazd0 VDDS VSS safrix_buffer
Xbpr0 PR0 prd0 VDDS VSS safrix_buffer
Xbps0 PS0 psd0 VDDS VSS safrix_buffer
Xdds0 z0 xs0 OUTP0 OUTN0 VCM VCX VREF IBD0 pazd0 prd0 psd0 VDDS VDDH VSS safrix_dds

Xrload1 rowp1 rowm1 VCS VSS safrix_rowload
Xbsg1 SG1 sgd1 VDDM VSS safrix_buffer
Xbsp1 SP1 spd1 VDDM VSS safrix_buffer
Xbsc1 SC1 scd1 vgate VSS safrix_buffer
Xbsk1 SK1 skd1 VDDM VSS safrix_buffer
Xrmux1 rowm1 x1 xs1 PRE CAL sgd1 spd1 scd1 skd1 VDDM VSS safrix_rowmux
* row 1 read chain
* scripts/slice_row0.py replaces this group with its loads for the decks that
* read row 0 alone. Every row-0 device must come before it, so that a
* mismatch sample draws the same values in both netlists.
Xconv1 x1 xs1 VCX z1 IBC1 vconv VSS safrix_conveyor
Xbpaz1 PAZ1 pazd1 VDDS VSS safrix_buffer
Xbpr1 PR1 prd1 VDDS VSS safrix_buffer
Xbps1 PS1 psd1 VDDS VSS safrix_buffer
Xdds1 z1 xs1 OUTP1 OUTN1 VCM VCX VREF IBD1 pazd1 prd1 psd1 VDDS VDDH VSS safrix_dds
* end of row 1 read chain

* driver rail
* The RST and TX drivers take their boosted level from a rail regulated from
* VDDH and referenced to VREG, so a VDDH tone no longer rides on the TX edge
* into FD. The rail is placed last, so that the mismatch draws of every block
* above keep their order. VDRV brings it out for the other rows' RST drivers.
Xdrv VDRV VREG VDDH VSS safrix_drvrail

.ends safrix_slice
