* ==============================================================================
* pattern.inc      Photocurrents of the readout pattern
* ==============================================================================

* Written by scripts/make_pattern.py. Each current gives its photodiode's FD
* an aimed swing, assuming 15 fF of diode and 0.8 of the charge shared onto FD,
* and stops once that photodiode has been read.
* The readout judges every read against the FD swing it really made.

Ipd001 pd001 0 pwl(0 2922.08p 5950n 2922.08p 5960n 0)    $ FD swing 0.60 V
Ipd002 pd002 0 pwl(0 287.36p 15150n 287.36p 15160n 0)    $ FD swing 0.20 V
Ipd003 pd003 0 pwl(0 632.02p 24350n 632.02p 24360n 0)    $ FD swing 0.75 V
Ipd004 pd004 0 pwl(0 208.66p 33550n 208.66p 33560n 0)    $ FD swing 0.35 V
Ipd011 pd011 0 pwl(0 110.95p 10550n 110.95p 10560n 0)    $ FD swing 0.05 V
Ipd012 pd012 0 pwl(0 531.16p 19750n 531.16p 19760n 0)    $ FD swing 0.50 V
Ipd013 pd013 0 pwl(0 558.66p 28950n 558.66p 28960n 0)    $ FD swing 0.80 V
Ipd014 pd014 0 pwl(0 156.03p 38150n 156.03p 38160n 0)    $ FD swing 0.30 V
Ipd101 pd101 0 pwl(0 2191.56p 5950n 2191.56p 5960n 0)    $ FD swing 0.45 V
Ipd102 pd102 0 pwl(0 1005.75p 15150n 1005.75p 15160n 0)    $ FD swing 0.70 V
Ipd103 pd103 0 pwl(0 126.40p 24350n 126.40p 24360n 0)    $ FD swing 0.15 V
Ipd104 pd104 0 pwl(0 327.90p 33550n 327.90p 33560n 0)    $ FD swing 0.55 V
Ipd111 pd111 0 pwl(0 887.57p 10550n 887.57p 10560n 0)    $ FD swing 0.40 V
Ipd112 pd112 0 pwl(0 106.23p 19750n 106.23p 19760n 0)    $ FD swing 0.10 V
Ipd113 pd113 0 pwl(0 453.91p 28950n 453.91p 28960n 0)    $ FD swing 0.65 V
Ipd114 pd114 0 pwl(0 130.03p 38150n 130.03p 38160n 0)    $ FD swing 0.25 V
