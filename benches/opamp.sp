opamp stability bench
* ==========================================================================
* opamp.sp  Integrator loop gains and op-amp DC gain
* ==========================================================================
.include spice/dtgm.sp
.include spice/bias.sp
.include spice/opamp.sp
.include spice/integ.sp

* ==========================================================================
* Supplies, references and clocks
* ==========================================================================
VDD1   vdd1   0      {vdd}
VDD2   vdd2   0      {vdd}
VDD3   vdd3   0      {vdd}
VCM    vcm    0      0.3
VDDC   vddc   0      {vdd}
IBIAS  vddc   ibias  20u
XBIAS  ibias ibl1 ibl2 ibl3 ibl4 ibl5 ibl6 vcmb vb vddc 0 bias
IBL7   ibl7   0      10u
IB1    ib1    0      10u
IB2    ib2    0      10u
IB3    ib3    0      10u

* CMFB held in its connected phase
VCM1   cm1    0      0
VCM2   cm2    0      {vdd}

* ==========================================================================
* Integrator 1 with C1
* ==========================================================================
* Both loops are broken between the output stage and everything that it
* drives, the CMFB sense included. VX and IX inject voltage and current.
XA1    vgp1 vgn1 ap1 an1 vcm cd1 ib1 vdd1 0 opamp_amp
XF1    bp1 bn1 vcm cm1 cm2 cd1 ib1 vdd1 0 opamp_cmfb
VXP1   bp1    ap1    dc 0 ac 0
VXN1   bn1    an1    dc 0 ac 0
IXP1   0      bp1    dc 0 ac 0
IXN1   0      bn1    dc 0 ac 0
XN1    vgp1 vgn1 bp1 bn1 vcm 0 integ_net cint={cint1}

* The integrator has no DC feedback of its own. These resistors close the
* DC loop for the operating point and are open above 10 kHz.
RDP1   vgp1   bn1    200k
RDN1   vgn1   bp1    200k

* loads: three cell outputs steered onto each virtual ground, and two cells
* tracking each output
XL1A   vcm vcm vgp1 vgn1 vcm vb vddc vddc 0 vddc 0 ibl1 vddc 0 dtgm
XL1B   vcm vcm vgp1 vgn1 vcm vb vddc vddc 0 vddc 0 ibl2 vddc 0 dtgm
XL1C   vcm vcm vgp1 vgn1 vcm vb vddc vddc 0 vddc 0 ibl3 vddc 0 dtgm
XS1A   bp1 bn1 vcm vcm   vcm vb vddc vddc 0 0 vddc ibl4 vddc 0 dtgm
XS1B   bp1 bn1 vcm vcm   vcm vb vddc vddc 0 0 vddc ibl5 vddc 0 dtgm

* ==========================================================================
* Integrator 2 with C2, broken the same way
* ==========================================================================
XA2    vgp2 vgn2 ap2 an2 vcm cd2 ib2 vdd2 0 opamp_amp
XF2    bp2 bn2 vcm cm1 cm2 cd2 ib2 vdd2 0 opamp_cmfb
VXP2   bp2    ap2    dc 0 ac 0
VXN2   bn2    an2    dc 0 ac 0
IXP2   0      bp2    dc 0 ac 0
IXN2   0      bn2    dc 0 ac 0
XN2    vgp2 vgn2 bp2 bn2 vcm 0 integ_net cint={cint2}

* DC loop for the operating point, as for integrator 1
RDP2   vgp2   bn2    200k
RDN2   vgn2   bp2    200k

* loads: one cell steered onto each virtual ground, one cell tracking each
* output and the next stage
XL2A   vcm vcm vgp2 vgn2 vcm vb vddc vddc 0 vddc 0 ibl6 vddc 0 dtgm
XS2A   bp2 bn2 vcm vcm   vcm vb vddc vddc 0 0 vddc ibl7 vddc 0 dtgm
CLP2   bp2    0      2p
CLN2   bn2    0      2p

* ==========================================================================
* Op-amp alone for the DC gain
* ==========================================================================
* A servo with a time constant of 1e9 s holds the operating point and leaves
* the op-amp open at every frequency of the sweep.
XA3    ip3 in3 op3 on3 vcm cm1 cm2 ib3 vdd3 0 opamp
CLP3   op3    0      20p
CLN3   on3    0      20p
VAC3   ac3    0      dc 0 ac 1
EOD3   od3    0      op3 on3 1
RSV3   od3    sv3    1e9
CSV3   sv3    0      1
EIP3   ip3    vcm    vol='0.5*v(ac3)-0.5*v(sv3)'
EIN3   in3    vcm    vol='-0.5*v(ac3)+0.5*v(sv3)'

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let iop_ma = -i(VDD1)*1e3

* op-amp DC gain
ac dec 10 1 100
let a3 = db(v(op3)-v(on3))
meas ac a0_db find a3 at=10

* differential loop: voltage injection, then current injection
alter @VXP1[acmag]=0.5
alter @VXN1[acmag]=0.5
alter @VXN1[acphase]=180
alter @VXP2[acmag]=0.5
alter @VXN2[acmag]=0.5
alter @VXN2[acphase]=180
ac dec 40 1k 1g
let tv1 = -(v(ap1)-v(an1))/(v(bp1)-v(bn1))
let tv2 = -(v(ap2)-v(an2))/(v(bp2)-v(bn2))

alter @VXP1[acmag]=0
alter @VXN1[acmag]=0
alter @VXP2[acmag]=0
alter @VXN2[acmag]=0
alter @IXP1[acmag]=0.5
alter @IXN1[acmag]=0.5
alter @IXN1[acphase]=180
alter @IXP2[acmag]=0.5
alter @IXN2[acmag]=0.5
alter @IXN2[acphase]=180
ac dec 40 1k 1g
let ia1 = i(VXP1)-i(VXN1)
let ia2 = i(VXP2)-i(VXN2)
let ti1 = ia1/(1-ia1)
let ti2 = ia2/(1-ia2)
let tv1 = ac2.tv1
let tv2 = ac2.tv2

* Middlebrook's combination of the two injections
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180+cph(t1)*180/pi
let t2ph = 180+cph(t2)*180/pi
meas ac fu1 when t1db=0 fall=1
meas ac fu2 when t2db=0 fall=1
meas ac pm1 find t1ph at=$&fu1
meas ac pm2 find t2ph at=$&fu2

* Closed integrator loop T/(1+T): its group delay at 1 MHz is the lag
* with which each integrator output follows its charge.
let cl1 = t1/(1+t1)
let cl2 = t2/(1+t2)
let gd1 = -deriv(cph(cl1))/(2*pi)
let gd2 = -deriv(cph(cl2))/(2*pi)
meas ac gdelay1 find gd1 at=1e6
meas ac gdelay2 find gd2 at=1e6

* common-mode loop, same two injections with equal signs
alter @IXP1[acmag]=0
alter @IXN1[acmag]=0
alter @IXP2[acmag]=0
alter @IXN2[acmag]=0
alter @VXP1[acmag]=0.5
alter @VXN1[acmag]=0.5
alter @VXN1[acphase]=0
alter @VXP2[acmag]=0.5
alter @VXN2[acmag]=0.5
alter @VXN2[acphase]=0
ac dec 40 1k 1g
let tv1 = -(v(ap1)+v(an1))/(v(bp1)+v(bn1))
let tv2 = -(v(ap2)+v(an2))/(v(bp2)+v(bn2))

alter @VXP1[acmag]=0
alter @VXN1[acmag]=0
alter @VXP2[acmag]=0
alter @VXN2[acmag]=0
alter @IXP1[acmag]=0.5
alter @IXN1[acmag]=0.5
alter @IXN1[acphase]=0
alter @IXP2[acmag]=0.5
alter @IXN2[acmag]=0.5
alter @IXN2[acphase]=0
ac dec 40 1k 1g
let ia1 = i(VXP1)+i(VXN1)
let ia2 = i(VXP2)+i(VXN2)
let ti1 = ia1/(1-ia1)
let ti2 = ia2/(1-ia2)
let tv1 = ac4.tv1
let tv2 = ac4.tv2
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180+cph(t1)*180/pi
let t2ph = 180+cph(t2)*180/pi
meas ac cmfu1 when t1db=0 fall=1
meas ac cmfu2 when t2db=0 fall=1
meas ac cmpm1 find t1ph at=$&cmfu1
meas ac cmpm2 find t2ph at=$&cmfu2

* figures
let pm_deg = min(ac3.pm1, ac3.pm2)
let cm_pm_deg = min(cmpm1, cmpm2)
let lag_ns = 1e9/(2*pi*min(ac3.fu1, ac3.fu2))
let lag1_ns = 1e9*ac3.gdelay1
let lag2_ns = 1e9*ac3.gdelay2
let fu1_mhz = ac3.fu1/1e6
let fu2_mhz = ac3.fu2/1e6
let cm_fu1_mhz = cmfu1/1e6
let cm_fu2_mhz = cmfu2/1e6
let a0_db = ac1.a0_db
let iop_ma = op1.iop_ma
print pm_deg
print cm_pm_deg
print lag_ns
print lag1_ns
print lag2_ns
print a0_db
print fu1_mhz
print fu2_mhz
print cm_fu1_mhz
print cm_fu2_mhz
print iop_ma
.endc
.end
