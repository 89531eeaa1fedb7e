opamp stability bench
* ==========================================================================
* opamp.sp  Integrator loop gains in each load state, op-amp DC gain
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
VDDC   vddc   0      {vdd}

* Every bias current and V_CM come from bias blocks as in the filter. The
* mirror outputs carry more current at the high supply, which raises the
* crossover with it.
IBIAS1 vddc   ibias1 20u
IBIAS2 vddc   ibias2 20u
XBIAS1 ibias1 ibl1 ibl2 ibl3 ibl4 ib1 ib2 vcm vb vddc 0 bias
XBIAS2 ibias2 ibl5 ibl6 ibl7 ibl8 ib3 ib4 vcm2 vb2 vddc 0 bias

* CMFB held in its connected phase
VCM1   cm1    0      0
VCM2   cm2    0      {vdd}

* Cell phases, set for each load state by the control section. Every cell
* tracks in the same cycle, and every window ends before it. The gate
* plates stay on vb in every state, because a held gate plate has no DC
* path and neither loop sees it.
VTRKG  ptrkg  0      {vdd}
VTRK   ptrk   0      {vdd}
VTRKB  ptrkb  0      0
VON    pon    0      0
VONB   ponb   0      {vdd}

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

* input, damping and feedback cells on the virtual ground
XL1A   vcm vcm vgp1 vgn1 vcm vb ptrkg ptrk ptrkb pon ponb ibl1 vddc 0 dtgm
XL1B   vcm vcm vgp1 vgn1 vcm vb ptrkg ptrk ptrkb pon ponb ibl2 vddc 0 dtgm
XL1C   vcm vcm vgp1 vgn1 vcm vb ptrkg ptrk ptrkb pon ponb ibl3 vddc 0 dtgm

* damping and coupling cells sampling the output
XS1A   bp1 bn1 vcm vcm   vcm vb ptrkg ptrk ptrkb 0 vddc ibl4 vddc 0 dtgm
XS1B   bp1 bn1 vcm vcm   vcm vb ptrkg ptrk ptrkb 0 vddc ibl5 vddc 0 dtgm

* wire loads of the filter
CWG1P  vgp1   0      60f
CWG1N  vgn1   0      60f
CWV1P  bp1    0      80f
CWV1N  bn1    0      80f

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

* coupling cell on the virtual ground
XL2A   vcm vcm vgp2 vgn2 vcm vb ptrkg ptrk ptrkb pon ponb ibl6 vddc 0 dtgm

* feedback cell and the next stage on the output
XS2A   bp2 bn2 vcm vcm   vcm vb ptrkg ptrk ptrkb 0 vddc ibl7 vddc 0 dtgm
CLP2   bp2    0      2p
CLN2   bn2    0      2p

* wire loads of the filter
CWG2P  vgp2   0      30f
CWG2N  vgn2   0      30f
CWV2P  bp2    0      80f
CWV2N  bn2    0      80f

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
let high = @VDDC[dc]

* op-amp DC gain
op
let iop_ma = -i(VDD1)*1e3
set iop_ma = "$&iop_ma"
ac dec 10 1 100
let a3 = db(v(op3)-v(on3))
meas ac a0_db find a3 at=10
set a0_db = "$&a0_db"

* --------------------------------------------------------------------------
* Load states of the frame
* --------------------------------------------------------------------------
* 0  track cycle: every cell tracks, every window is off
* 1  window: the virtual-ground cells steer, every cell holds
* 2  dump: every cell holds, every window is off
* Each state takes four sweeps, and each loop gain combines two of them.
* Plot names change with every sweep, so the first sweep's plot is reached
* through a variable and a suffix.
set tv1_of = ".tv1"
set tv2_of = ".tv2"
foreach state 0 1 2
  alter @VTRK[dc]  = high*($state eq 0)
  alter @VTRKB[dc] = high*($state ne 0)
  alter @VON[dc]   = high*($state eq 1)
  alter @VONB[dc]  = high*($state ne 1)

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
  set vplot = $curplot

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
  let tv1 = $vplot$tv1_of
  let tv2 = $vplot$tv2_of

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
  set pm1_$state = "$&pm1"
  set pm2_$state = "$&pm2"
  set fu1_$state = "$&fu1"
  set fu2_$state = "$&fu2"
  set gd1_$state = "$&gdelay1"
  set gd2_$state = "$&gdelay2"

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
  set vplot = $curplot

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
  let tv1 = $vplot$tv1_of
  let tv2 = $vplot$tv2_of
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
  set cmpm1_$state = "$&cmpm1"
  set cmpm2_$state = "$&cmpm2"
  set cmfu1_$state = "$&cmfu1"
  set cmfu2_$state = "$&cmfu2"
  alter @IXP1[acmag]=0
  alter @IXN1[acmag]=0
  alter @IXP2[acmag]=0
  alter @IXN2[acmag]=0
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
* Each margin is the worst of both integrators in the three states. The lag
* and crossover that the model takes are those of the window state, in which
* the integrators take their charge.
let pm_track_deg = min($pm1_0, $pm2_0)
let pm_window_deg = min($pm1_1, $pm2_1)
let pm_dump_deg = min($pm1_2, $pm2_2)
let pm_deg = min(min(pm_track_deg, pm_window_deg), pm_dump_deg)
let cm_pm_track_deg = min($cmpm1_0, $cmpm2_0)
let cm_pm_window_deg = min($cmpm1_1, $cmpm2_1)
let cm_pm_dump_deg = min($cmpm1_2, $cmpm2_2)
let cm_pm_deg = min(min(cm_pm_track_deg, cm_pm_window_deg), cm_pm_dump_deg)
let lag_ns = 1e9/(2*pi*min($fu1_1, $fu2_1))
let lag1_ns = 1e9*$gd1_1
let lag2_ns = 1e9*$gd2_1
let fu1_mhz = $fu1_1/1e6
let fu2_mhz = $fu2_1/1e6
let fu_max_mhz = max(max(max($fu1_0, $fu2_0), max($fu1_1, $fu2_1)), max($fu1_2, $fu2_2))/1e6
let cm_fu1_mhz = $cmfu1_1/1e6
let cm_fu2_mhz = $cmfu2_1/1e6
let a0_db = $a0_db
let iop_ma = $iop_ma
echo "state pm1 pm2 cmpm1 cmpm2 fu1 fu2: track  $pm1_0 $pm2_0 $cmpm1_0 $cmpm2_0 $fu1_0 $fu2_0"
echo "state pm1 pm2 cmpm1 cmpm2 fu1 fu2: window $pm1_1 $pm2_1 $cmpm1_1 $cmpm2_1 $fu1_1 $fu2_1"
echo "state pm1 pm2 cmpm1 cmpm2 fu1 fu2: dump   $pm1_2 $pm2_2 $cmpm1_2 $cmpm2_2 $fu1_2 $fu2_2"
print pm_deg
print pm_track_deg
print pm_window_deg
print pm_dump_deg
print cm_pm_deg
print cm_pm_track_deg
print cm_pm_window_deg
print cm_pm_dump_deg
print lag_ns
print lag1_ns
print lag2_ns
print a0_db
print fu1_mhz
print fu2_mhz
print fu_max_mhz
print cm_fu1_mhz
print cm_fu2_mhz
print iop_ma
.endc
.end
