* m5.sp      M5 current against FD in triode

* ==============================================================================
* m5.sp      M5 current against FD in triode
* ==============================================================================

* FD is written through M0 from VRST with a hard gate. Two drain levels around
* VCX give the drain term of the triode law.
Xpa vrst rst 0 0 0 0 rowa 0 0 0 0 0 0 safrix_superpixel
Xpb vrst rst 0 0 0 0 rowb 0 0 0 0 0 0 safrix_superpixel
Vrst vrst 0 dc 1.0
Vgate rst 0 dc 5.0
Vrowa rowa 0 dc 0.40
Vrowb rowb 0 dc 0.36

.control
set num_threads=1
dc Vrst 0.5 1.85 0.01
wrdata m5.txt v(xpa.fd) i(Vrowa) v(rowa) v(xpb.fd) i(Vrowb) v(rowb)
.endc

.end
