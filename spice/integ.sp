* ==========================================================================
* integ.sp  Fully differential integrator around the opamp
* ==========================================================================

* --------------------------------------------------------------------------
* Integrating capacitors of the filter
* --------------------------------------------------------------------------
* Every deck that holds the filter or one of its integrators takes C1 and C2
* from here.
.param cint1 = 88p   ; C1, with C2 sets fc near n x 100 kHz
.param cint2 = 192p  ; C2, with C1 sets Q

* --------------------------------------------------------------------------
* Integrating network
* --------------------------------------------------------------------------
.subckt integ_net vgp vgn outp outn vcm vss cint={cint1}

* integrating capacitors, to the opposite output
XCIP   vgp    outn   cap_cmim w={sqrt(cint/1.5e-3)} l={sqrt(cint/1.5e-3)}
XCIN   vgn    outp   cap_cmim w={sqrt(cint/1.5e-3)} l={sqrt(cint/1.5e-3)}

* virtual-ground capacitors, 8 pF
XCVP   vgp    vss    cap_cmim w=73.03u l=73.03u
XCVN   vgn    vss    cap_cmim w=73.03u l=73.03u

* input common mode, 2 kOhm to vcm
XRVP   vgp    vcm    vss rppd w=2u l=15.3u
XRVN   vgn    vcm    vss rppd w=2u l=15.3u

* estimated wire loads
* The bottom plates of the integrating capacitors face the outputs, and their
* Metal5 area adds about 5 fF per pF to the substrate.
CWOP   outp   vss    {0.005*cint}
CWON   outn   vss    {0.005*cint}
CWGP   vgp    vss    20f
CWGN   vgn    vss    20f

.ends integ_net

* --------------------------------------------------------------------------
* Integrator
* --------------------------------------------------------------------------
* A current i pushed into vgp and pulled out of vgn makes v(outp) - v(outn)
* rise at 2*i/cint.
.subckt integ vgp vgn outp outn vcm cm1 cm2 ib vdd vss cint={cint1}
XA     vgp vgn outp outn vcm cm1 cm2 ib vdd vss opamp
XN     vgp vgn outp outn vcm vss integ_net cint={cint}
.ends integ
