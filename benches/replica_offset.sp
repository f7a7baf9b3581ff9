* Replica drain-hold offset
* ==============================================================================
* replica_offset.sp      Replica loop, IN against VCX at 8 uA
* ==============================================================================
VDD    vdd    0  {vdd}
VDDH   vddh   0  {vddh}
VVCX   vcx    0  0.4
IREP   irep   0  4u
IIN    0      in  8u
CIN    in     0  0.2p
XREP   in vcx vcx g g irep vdd vddh 0 safrix_replica
.control
op
let replica_offset_mv = 1000*(v(in) - v(vcx))
echo "replica_offset_mv = $&replica_offset_mv"
print v(xrep.y) v(xrep.d2) v(xrep.tail) v(g) v(xrep.g6)
print @m.xrep.xm1.msky130_fd_pr__pfet_01v8[gm] @m.xrep.xm1.msky130_fd_pr__pfet_01v8[cgd] @m.xrep.xm1.msky130_fd_pr__pfet_01v8[cdb] @m.xrep.xm6.msky130_fd_pr__nfet_01v8[cgs] @m.xrep.xm4.msky130_fd_pr__nfet_01v8[cdb] @m.xrep.xm4.msky130_fd_pr__nfet_01v8[cgd] @m.xrep.xm6.msky130_fd_pr__nfet_01v8[gm]
.endc
.end
