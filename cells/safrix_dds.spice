* ==============================================================================
* safrix_dds.spice      Row DDS stage, replica conversion and SC difference
* ==============================================================================
.subckt safrix_dds IN XS OUTP OUTN VCM VCX VREF IBIAS PAZ PR PS VDD VDDH VSS
XREP  IN  XS  VCX  G  G  IREP  VDD  VDDH  VSS                  safrix_replica
XOTA  XP  XN  OUTP  OUTN  VCM  PAZ  CMC  CMC  IBIAS  IREP  VDD  VSS  safrix_ota
XCORE G  VREF  XP  XN  OUTP  OUTN  PAZ  PR  PS  VDD  VDDH  VSS  safrix_ddscore
.ends safrix_dds
