* supply.sp      Ripple at G from each 1.8 V supply entry at 1 MHz

* ==============================================================================
* supply.sp      Ripple at G from each 1.8 V supply entry at 1 MHz
* ==============================================================================

* Row 0 of the slice reading pixel (0, 0) with FD at the reset level, in the
* reset sample (CONV, PR and PAZ asserted). Every 1.8 V entry has its own
* source, and the ac runs move one entry at a time, then all together.

Vdd  vdd  0 {vdd}
Vddh vddh 0 {vddh}

* ------------------------------------------------------------------------------
* Supply entries
* ------------------------------------------------------------------------------
Vconveyor  sup_conveyor  0 dc {vdd} ac 0
Vreplica   sup_replica   0 dc {vdd} ac 0
Vrowmux    sup_rowmux    0 dc {vdd} ac 0
Vconvgate  sup_convgate  0 dc {vdd} ac 0
Vfootgate  sup_footgate  0 dc {vdd} ac 0
Vrowbuffer sup_rowbuffer 0 dc {vdd} ac 0
Vddsclock  sup_ddsclock  0 dc {vdd} ac 0
Vddscore   sup_ddscore   0 dc {vdd} ac 0
Vota       sup_ota       0 dc {vdd} ac 0

* ------------------------------------------------------------------------------
* References and bias through their source impedances
* ------------------------------------------------------------------------------
Vvrh  vrh_src  0 1.7
Rvrh  vrh_src  vrh 200
Vvcx  vcx_src  0 0.4
Rvcx  vcx_src  vcx 1k
Vvcs  vcs_src  0 0.4
Rvcs  vcs_src  vcs 100
Vpre  pre_src  0 0.4
Rpre  pre_src  pre 200
Vcal  cal_src  0 0.4
Rcal  cal_src  cal 1k
Vvcm  vcm_src  0 0.9
Rvcm  vcm_src  vcm 1k
Vvref vref_src 0 0.5
Rvref vref_src vref 1k
Ibc   vdd ibc 3u
Ibd   vdd ibd 10u

* ------------------------------------------------------------------------------
* Controls from the sequencer
* ------------------------------------------------------------------------------
Vlogic logic 0 {vdd}
Rhigh  logic on 1k
Rlow   0 off 1k

* ------------------------------------------------------------------------------
* Pixel, buses and column foot
* ------------------------------------------------------------------------------
* FD and the photodiodes are held by noiseless 100 Mohm paths, so FD floats at
* 1 MHz as in a read
Vfd   fd_src 0 1.7
Rfd   fd_src xpix.fd 100meg noisy=0
Vpd   pd_src 0 1.0
Rpd1  pd_src pd1 100meg noisy=0
Rpd2  pd_src pd2 100meg noisy=0
Rpd3  pd_src pd3 100meg noisy=0
Rpd4  pd_src pd4 100meg noisy=0
Xpix   vrh off off off off off rowp colp pd1 pd2 pd3 pd4 0 safrix_superpixel
Xrload rowp rowm vcs 0 safrix_rowload
Xcload colp colf vrh 0 safrix_colload

Xgfoot sup_footgate quiet_foot 0 safrix_gatesupply
Xbft   on  foot  quiet_foot 0 safrix_buffer
Xbfb   off footb quiet_foot 0 safrix_buffer
Xfoot  colf vcs foot footb vdd 0 safrix_colfoot

* ------------------------------------------------------------------------------
* Row mux and conveyor
* ------------------------------------------------------------------------------
Xgconv sup_convgate quiet_conv 0 safrix_gatesupply
Xbsc   on  sc quiet_conv 0 safrix_buffer
Xbsg   off sg sup_rowbuffer 0 safrix_buffer
Xbsp   off sp sup_rowbuffer 0 safrix_buffer
Xbsk   off sk sup_rowbuffer 0 safrix_buffer
Xrmux  rowm x xs pre cal sg sp sc sk sup_rowmux 0 safrix_rowmux
Xconv  x xs vcx z ibc sup_conveyor 0 safrix_conveyor

* ------------------------------------------------------------------------------
* DDS stage, its leaves on their own entries
* ------------------------------------------------------------------------------
Xbpaz  on  paz sup_ddsclock 0 safrix_buffer
Xbpr   on  pr  sup_ddsclock 0 safrix_buffer
Xbps   off ps  sup_ddsclock 0 safrix_buffer
Xrep   z xs vcx g g irep sup_replica vddh 0 safrix_replica
Xota   xp xn outp outn vcm paz cmc cmc ibd irep sup_ota 0 safrix_ota
Xcore  g vref xp xn outp outn paz pr ps sup_ddscore vddh 0 safrix_ddscore

* common-mode servo, DC only
* The SC common-mode feedback holds its level only by charge, so an inductor
* closes a servo at DC and leaves the 1 MHz loop to the capacitors. Without it
* the operating point puts the sink gates near ground and the outputs at VDD.
Bcm cm_servo 0 V = 0.7 + 20*((v(outp) + v(outn))/2 - v(vcm))
Lcm cm_servo cmc 1G

* next stage
Cop outp 0 0.5p
Con outn 0 0.5p

.control
op
echo "g_dc: $&v(g)"
echo "x_dc: $&v(xs)"

* one entry at a time, then all
foreach entry conveyor replica rowmux convgate footgate rowbuffer ddsclock ddscore ota
  alter v$entry ac = 1
  ac lin 1 1meg 1meg
  let ripple = mag(v(g))
  echo "g_$entry = $&ripple"
  alter v$entry ac = 0
  destroy
end
foreach entry conveyor replica rowmux convgate footgate rowbuffer ddsclock ddscore ota
  alter v$entry ac = 1
end
ac lin 1 1meg 1meg
let ripple = mag(v(g))
echo "g_total = $&ripple"
.endc

.end
