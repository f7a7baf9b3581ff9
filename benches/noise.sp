* noise.sp      Read noise referred to FD, an estimate from .noise

* ==============================================================================
* noise.sp      Read noise referred to FD, an estimate from .noise
* ==============================================================================

* One row reading pixel (0, 0) with its FD at the reset level: the pixel, the
* row and column buses with the rest of the array, the foot, the row mux on
* the conveyor, the conveyor and the replica, which holds the sampled node G.
* ngspice has no periodic noise analysis, so G is taken at its operating point
* with the 5 V sampling switch open, because the kit's fully-on
* nfet_g5v0d10v5 gives negative thermal noise. scripts/noise.py adds the
* sampling capacitor's kT/C and combines the two samples.

Vdd  vdd  0 {vdd}
Vddh vddh 0 {vddh}

* references through their source impedances
Vvrh  vrh_src 0 1.7
Rvrh  vrh_src vrh 200
Vvcx  vcx_src 0 0.4
Rvcx  vcx_src vcx 1k
Vvcs  vcs_src 0 0.4
Rvcs  vcs_src vcs 100
Ibc   vdd ibc 3u

* controls held: column selected, row on the conveyor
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

* buses, foot, mux and conveyor
Xrload rowp rowm vcs 0 safrix_rowload
Xcload colp colf vrh 0 safrix_colload
Xfoot  colf vcs on off vdd 0 safrix_colfoot
Xrmux  rowm x xs vcs vcs off off on off vdd 0 safrix_rowmux
Xconv  x xs vcx z ibc vdd 0 safrix_conveyor

* replica, its bias sunk as the DDS amplifier does
Irep   irep 0 4u
Xrep   z xs vcx g g irep vdd vddh 0 safrix_replica

.control
* FD to sampled-node gain, from two operating points
op
set g_high = "$&v(g)"
set fd_high = "$&v(xpix.fd)"
alter Vfd dc=1.69
op
let fd_to_g = (v(g) - $g_high)/(v(xpix.fd) - $fd_high)
echo "noise_gain: $&fd_to_g"

* CS of the DDS, four 8 um x 8 um MIM units
echo "noise_cs: 0.55e-12"
alter Vfd dc=1.7

* sampled-node noise, 10 kHz (samples up to 32.5 us apart) to 1 GHz. The
* noise analysis alone gives up on this operating point; after an ac run it
* converges.
ac dec 10 10k 1g
noise v(g) Vfd dec 20 10k 1g 1
* the integrated plot is the current one after the analysis
print all > noise_parts.txt
.endc

.end
