clatune integrating capacitor bench
* ==========================================================================
* cint.sp  C1 and C2 of the integrating networks at the corner
* ==========================================================================
.include spice/integ.sp

* --------------------------------------------------------------------------
* Both networks, 1 V at 1 MHz on the output facing vgp
* --------------------------------------------------------------------------
* vgp is held at ground through an ammeter, so its current is that of the
* integrating capacitor alone and the virtual-ground parts carry none.
VA1    a1    0   dc 0 ac 1
VG1    g1    0   0
XN1    g1 0 0 a1 0 0 integ_net cint={cint1}

VA2    a2    0   dc 0 ac 1
VG2    g2    0   0
XN2    g2 0 0 a2 0 0 integ_net cint={cint2}

.control
set num_threads=1
ac lin 1 1e6 1e6
let c1_pf = 1e12*abs(imag(i(VG1)))/(2*pi*1e6)
let c2_pf = 1e12*abs(imag(i(VG2)))/(2*pi*1e6)
print c1_pf c2_pf
.endc
.end
