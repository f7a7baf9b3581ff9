* noise.sp      Read noise referred to FD, an estimate from .noise

* ==============================================================================
* noise.sp      Read noise referred to FD, an estimate from .noise
* ==============================================================================

.include $ROOT/cells/safrix_dds.spice

* One row reading pixel (0, 0) with its FD at the reset level, in the reset
* sample: the pixel, the row and column buses with the rest of the array, the
* foot, the row mux on the conveyor, the conveyor and the DDS stage with its
* plate connected to G. ngspice has no periodic noise analysis, so the plate
* is taken at its operating point inside the window. scripts/noise.py adds the
* kT/C terms of the SC stage and combines the two samples.

Vdd  vdd  0 {vdd}
Vddd vddd vdd dc 0 ac 0
Vddh vddh 0 {vddh}

* references through their source impedances
Vvrh  vrh_src  0 1.7
Rvrh  vrh_src  vrh 200
Vvreg vreg_src 0 1.2
Rvreg vreg_src vreg 1k
Vvcx  vcx_src  0 0.4
Rvcx  vcx_src  vcx 1k
Vvcs  vcs_src  0 0.4
Rvcs  vcs_src  vcs 100
Vvcm  vcm_src  0 0.9
Rvcm  vcm_src  vcm 1k
Vvref vref_src 0 0.5
Rvref vref_src vref 1k
Ibc   vdd ibc 3u
Ibd   vdd ibd 10u

* controls held: column selected, row on the conveyor, reset sample
Rhigh vdd on 1k
Rlow  0 off 1k

* pixel, FD held by a noiseless 100 Mohm path that outweighs the junction and
* transfer-gate leakage at DC and lets FD go above 0.1 MHz; the photodiodes
* sit at 1 V the same way
Vfd   fd_src 0 dc 1.7 ac 1
Rfd   fd_src xpix.fd 100meg noisy=0
Vpd   pd_src 0 1.0
Rpd1  pd_src pd1 100meg noisy=0
Rpd2  pd_src pd2 100meg noisy=0
Rpd3  pd_src pd3 100meg noisy=0
Rpd4  pd_src pd4 100meg noisy=0
Xpix  vrh off off off off off rowp colp pd1 pd2 pd3 pd4 0 safrix_superpixel

* buses, foot, mux, conveyor and its rail
Xrload rowp rowm vcs 0 safrix_rowload
Xcload colp colf vrh 0 safrix_colload
Xfoot  colf vcs on off vdd 0 safrix_colfoot
Xrmux  rowm x xs vcs vcs off off on off vdd 0 safrix_rowmux
Xconv  x xs vcx z ibc vconv 0 safrix_conveyor
Xrail  vconv vreg vddh 0 safrix_rail

* DDS stage, its leaves as in safrix_dds
* The SC CMFB node holds only charge, so a noiseless 1 Gohm servo gives the
* operating point the common mode that the CMFB keeps in the transient.
Xrep  z xs vcx g g irep vddd vddh 0 safrix_replica
Xota  xp xn outp outn vcm on cmc cmc ibd irep vddd 0 safrix_ota
Xcore g vref xp xn outp outn on on off vddd vddh 0 safrix_ddscore
Bcms  cms 0 v = 0.7 + 20*(0.5*(v(outp) + v(outn)) - 0.9)
Rcms  cms cmc 1g noisy=0
Cop   outp 0 0.5p
Con   outn 0 0.5p

* a copy of the pixel on stiff references, to read FD's capacitance at the
* reset level with M5 in triode as in the read; the sources carry its noise
* away from the row
Vfdc  xpixc.fd 0 dc 1.7 ac 0
Vrhc  vrhc  0 1.7
Vrowc rowc  0 0.4
Vpdc  pdc   0 1.0
Xpixc vrhc 0 0 0 0 0 rowc 0 pdc pdc pdc pdc 0 safrix_superpixel

* one capacitor of the SC stage, four 16 um units as in safrix_ddscore, to read
* its value at the corner
Vcap  cap_src 0 dc 0 ac 1
XCT1  cap_src 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCT2  cap_src 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCT3  cap_src 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCT4  cap_src 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.control
* FD to plate gain, from two operating points
op
set plate_high = "$&v(xcore.cpl)"
set fd_high = "$&v(xpix.fd)"
alter Vfd dc=1.69
op
let fd_to_plate = (v(xcore.cpl) - $plate_high)/(v(xpix.fd) - $fd_high)
echo "noise_gain: $&fd_to_plate"
alter Vfd dc=1.7

* CS, CF and the CS_N side are equal
ac lin 1 1meg 1meg
let unit_cap = abs(i(Vcap))/(2*pi*1e6)
echo "noise_caps: $&unit_cap $&unit_cap $&unit_cap"

* FD capacitance, for the conversion gain
alter @Vfd[acmag] = 0
alter @Vfdc[acmag] = 1
ac lin 1 1meg 1meg
let fd_cap = abs(i(Vfdc))/(2*pi*1e6)
echo "noise_fd_cap: $&fd_cap"
alter @Vfdc[acmag] = 0
alter @Vfd[acmag] = 1

* ripple at G per volt on the VDD of the DDS stage, 1 MHz
alter @Vfd[acmag] = 0
alter @Vddd[acmag] = 1
ac lin 1 1meg 1meg
let dds_vdd_ripple = abs(v(g))
echo "dds_vdd_ripple = $&dds_vdd_ripple"
alter @Vddd[acmag] = 0
alter @Vfd[acmag] = 1

* plate noise, 10 kHz (samples up to 32.5 us apart) to 1 GHz. The noise
* analysis alone gives up on this operating point; after an ac run it
* converges.
ac dec 10 10k 1g
noise v(xcore.cpl, xp) Vfd dec 20 10k 1g 1
* the integrated plot is the current one after the analysis
print all > noise_parts.txt
wrdata noise_spectrum.txt noise5.onoise_spectrum
.endc

.end
