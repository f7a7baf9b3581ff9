* DDS amplifier open-loop gain over the output swing
* ==============================================================================
* ota_gain.sp      Differential DC gain at -0.5, 0 and +0.5 V output
* ==============================================================================
* The inputs sit at 0.75 V, mid-range of the transfer phase. A DC servo sets
* the output common mode to 0.9 V through the sink gates.
VDD    vdd     0  {vdd}
IBIAS  vdd     ibias 10u
VCM    vcm     0  0.9
VICM   icm     0  0.75
VID    vid     0  0
EXP    xp      icm  vid 0  0.5
EXN    xn      icm  vid 0 -0.5
XOTA   xp xn outp outn vcm 0 cmc cmc ibias vdd vdd 0 safrix_ota
CLP    outp    0  0.5p
CLN    outn    0  0.5p
BSRV   srv     0  v = 0.7 + 20*(0.5*(v(outp)+v(outn)) - 0.9)
RSRV   srv     cmc 1k
.control
dc VID -20m 20m 20u
let vod = v(outp) - v(outn)
let a = abs(deriv(vod)/deriv(v(vid)))
meas dc vi_dark when vod=-0.5
meas dc vi_mid  when vod=0
meas dc vi_full when vod=0.5
meas dc a_dark find a at=vi_dark
meas dc a_mid  find a at=vi_mid
meas dc a_full find a at=vi_full
let ota_gain_dark_db = db(a_dark)
let ota_gain_mid_db = db(a_mid)
let ota_gain_full_db = db(a_full)
echo "ota_gain_dark_db = $&ota_gain_dark_db"
echo "ota_gain_mid_db = $&ota_gain_mid_db"
echo "ota_gain_full_db = $&ota_gain_full_db"
.endc
.end
