conveyor_noise: conveyor current noise at Z, referred to FD
* ==============================================================================
* conveyor_noise.sp      Z current noise on a loaded row bus
* ==============================================================================

* The pixel current comes from a noiseless bench source and the bus
* resistors are noiseless, so the spectrum holds the conveyor and the row
* mux switch only. A CCVS turns the Z current into the output voltage.
* The FD referral divides by gm of M5 at ff_hot, 6 uA/V.

.param ibias_ref = 3u
.param ix_noise  = 5u

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd      vdd     0       {vdd}
Vcx      vcx_src 0       dc 0.4 ac 1
Rcx      vcx_src y       1k      noisy=0
Cy       y       0       1p
Vcs      vcs     0       0.4

Iref     bref    0       {ibias_ref}
XMBR     bref    bref    vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBO     ibias   bref    vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Conveyor, Z into the held replica drain
* ------------------------------------------------------------------------------
XDUT     x  xs  y  z  ibias  vdd  0  safrix_conveyor
Vzm      z       zref    0
Vzref    zref    0       0.4
Hz       zout    0       Vzm     1

* ------------------------------------------------------------------------------
* Row mux switch, row bus, pixel current
* ------------------------------------------------------------------------------
Rsg      vdd     swg     1k      noisy=0
XMSW     x       swg     bus0  0  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rxs      bus0    xs      100     noisy=0
Cb0      bus0    0       0.3p
Rbus     bus0    bus1    550     noisy=0
Cb1      bus1    0       0.3p
XM5L     bus1    0       vcs  0  sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=254
Ipix     bus1    0       {ix_noise}

.nodeset v(x)=0.4 v(bus0)=0.4 v(bus1)=0.4 v(xs)=0.4 v(z)=0.4

.control
set num_threads=1
op
let iz_ua = 1e6*i(Vzm)
echo "noise_iz_ua = $&iz_ua"
noise v(zout) Vcx dec 20 1k 10meg 1
setplot noise2
let iz_noise_na = 1e9*onoise_total
let conveyor_noise_mv = 1e3*onoise_total/6e-6
echo "iz_noise_na = $&iz_noise_na"
echo "conveyor_noise_mv = $&conveyor_noise_mv"
print all > noise_parts.txt
setplot noise1
let nd_1k = 1e12*onoise_spectrum[0]
let nd_100k = 1e12*onoise_spectrum[40]
let nd_1m = 1e12*onoise_spectrum[60]
let nd_10m = 1e12*onoise_spectrum[80]
echo "noise_pa_rthz_1k = $&nd_1k"
echo "noise_pa_rthz_100k = $&nd_100k"
echo "noise_pa_rthz_1m = $&nd_1m"
echo "noise_pa_rthz_10m = $&nd_10m"
.endc
.end
