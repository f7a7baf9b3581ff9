* ==============================================================================
* pattern.inc      Photocurrents of the readout pattern
* ==============================================================================

* Written by scripts/make_pattern.py. Each current gives its photodiode's FD
* an aimed swing, assuming 15 fF of diode and 0.8 of the charge shared onto FD,
* and stops once that photodiode has been read.
* The readout judges every read against the FD swing it really made.

Ipd001 pd001 0 pwl(0 0 1600n 0 1610n 1642.34p 8950n 1642.34p 8960n 0)    $ FD swing 0.60 V
Ipd002 pd002 0 pwl(0 0 1600n 0 1610n 233.64p 18150n 233.64p 18160n 0)    $ FD swing 0.20 V
Ipd003 pd003 0 pwl(0 0 1600n 0 1610n 556.93p 27350n 556.93p 27360n 0)    $ FD swing 0.75 V
Ipd004 pd004 0 pwl(0 0 1600n 0 1610n 190.49p 36550n 190.49p 36560n 0)    $ FD swing 0.35 V
Ipd011 pd011 0 pwl(0 0 1600n 0 1610n 81.88p 13550n 81.88p 13560n 0)    $ FD swing 0.05 V
Ipd012 pd012 0 pwl(0 0 1600n 0 1610n 454.00p 22750n 454.00p 22760n 0)    $ FD swing 0.50 V
Ipd013 pd013 0 pwl(0 0 1600n 0 1610n 502.51p 31950n 502.51p 31960n 0)    $ FD swing 0.80 V
Ipd014 pd014 0 pwl(0 0 1600n 0 1610n 144.05p 41150n 144.05p 41160n 0)    $ FD swing 0.30 V
Ipd101 pd101 0 pwl(0 0 1600n 0 1610n 1231.75p 8950n 1231.75p 8960n 0)    $ FD swing 0.45 V
Ipd102 pd102 0 pwl(0 0 1600n 0 1610n 817.76p 18150n 817.76p 18160n 0)    $ FD swing 0.70 V
Ipd103 pd103 0 pwl(0 0 1600n 0 1610n 111.39p 27350n 111.39p 27360n 0)    $ FD swing 0.15 V
Ipd104 pd104 0 pwl(0 0 1600n 0 1610n 299.35p 36550n 299.35p 36560n 0)    $ FD swing 0.55 V
Ipd111 pd111 0 pwl(0 0 1600n 0 1610n 655.02p 13550n 655.02p 13560n 0)    $ FD swing 0.40 V
Ipd112 pd112 0 pwl(0 0 1600n 0 1610n 90.80p 22750n 90.80p 22760n 0)    $ FD swing 0.10 V
Ipd113 pd113 0 pwl(0 0 1600n 0 1610n 408.29p 31950n 408.29p 31960n 0)    $ FD swing 0.65 V
Ipd114 pd114 0 pwl(0 0 1600n 0 1610n 120.04p 41150n 120.04p 41160n 0)    $ FD swing 0.25 V
