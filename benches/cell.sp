clatune cell bench
* ==========================================================================
* cell.sp  Gm0 and track residual of the dtgm cell in each position
* ==========================================================================
.include spice/dtgm.sp
.include spice/clkdrv.sp
.include spice/bias.sp
.include spice/opamp.sp
.include spice/integ.sp

.param track = 1   ; track cycles at the end of each frame

* --------------------------------------------------------------------------
* Supplies, bias and phases
* --------------------------------------------------------------------------
* Every cell tracks in the last track cycles of each 50 ns frame, through
* kit buffers and its own clkdrv. The cells under test stay steered into a
* stiff 0.3 V, so each output current reads the held sample. They skip the
* track of the frame ending at 450 ns, so that their nodes change and settle
* between the samples at 400 and 500 ns. XBIAS carries the filter's load
* (four positions, two integrators). The reference and the two driver cells
* have bias blocks of their own, so that the drivers' activity stays off the
* reference's V_B and V_CM.
VDD    vdd   0  {vdd}
VOUT   vout  0  0.3
VDDD   vddd  0  {vddd}
IBIAS  vdd   ibias  20u
IBIASR vdd   ibiasr 20u
IBIASD vdd   ibiasd 20u
XBIAS  ibias  ib1 ib2 ib3 ib4 iba1 iba2 vcm vb vdd 0 bias
XBIASR ibiasr ibr ibr2 ibr3 ibr4 ibra1 ibra2 vcmr vbr vdd 0 bias
XBIASD ibiasd ibd1 ibd2 ibd3 ibd4 ibda1 ibda2 vcmd vbd vdd 0 bias
VTLX   tlx   0  PULSE(0 {vddd} {50n-track*3.125n} 100p 100p {track*3.125n-0.1n} 50n)
VTLA   tla   0  PULSE(0 {vddd} {50n-track*3.125n} 100p 100p {track*3.125n-0.1n} 50n 8)
VTLB   tl    tla PULSE(0 {vddd} {500n-track*3.125n} 100p 100p {track*3.125n-0.1n} 50n)
XBT    trk_l  tl  vddd 0 sg13g2_buf_4
XBTR   trk_lr tlx vddd 0 sg13g2_buf_4
XBTD   trk_ld tlx vddd 0 sg13g2_buf_4
VOL    on_l  0  {vddd}

* CMFB of both integrators on the generator's phases, cycles 1 to 2 and 7 to 8
VC1L   c1l   0  PULSE(0 {vddd} 3.125n 100p 100p 6.15n 50n)
VC2L   c2l   0  PULSE(0 {vddd} 21.875n 100p 100p 6.15n 50n)
XBC1   cm1   c1l vddd 0 sg13g2_buf_1
XBC2   cm2   c2l vddd 0 sg13g2_buf_1

* Driver windows
* The integrators start at the common mode, because a differential start
* leaves them ringing for hundreds of ns. The drivers then set their levels
* in 15-cycle windows (frame 1 for A1, frames 1 and 2 for A2) and step them
* down from 400 ns (8 cycles on A1, 12 on A2).
VDL1A  dl1a  0    PULSE(0 {vddd} 50n 100p 100p 46.775n 1u)
VDL1   dl1   dl1a PULSE(0 {vddd} 400n 100p 100p 24.9n 1u)
VDL2A  dl2a  0    PULSE(0 {vddd} 50n 100p 100p 46.775n 50n 2)
VDL2   dl2   dl2a PULSE(0 {vddd} 400n 100p 100p 37.4n 1u)
XBD1   on_d1 dl1 vddd 0 sg13g2_buf_1
XBD2   on_d2 dl2 vddd 0 sg13g2_buf_1

* --------------------------------------------------------------------------
* Reference cell, stiff 100 mV differential input
* --------------------------------------------------------------------------
VRP    rinp  0  {0.3+0.05}
VRN    rinn  0  {0.3-0.05}
XDR    trk_lr on_l trkgr trkr trkbr onr onbr vdd 0 clkdrv
XREF   rinp rinn rop ron vcmr vbr trkgr trkr trkbr onr onbr ibr vdd 0 dtgm
VROP   rop   vout 0
VRON   ron   vout 0

* --------------------------------------------------------------------------
* Input position, 25 ohm a side, reversed at 450 ns
* --------------------------------------------------------------------------
VSP    srcp  0  PWL(0 {0.3+0.05} 450n {0.3+0.05} 450.1n {0.3-0.05})
VSN    srcn  0  PWL(0 {0.3-0.05} 450n {0.3-0.05} 450.1n {0.3+0.05})
RSP    srcp  inp 25
RSN    srcn  inn 25
XDI    trk_l on_l trkgi trki trkbi oni onbi vdd 0 clkdrv
XIN    inp inn iop ion vcm vb trkgi trki trkbi oni onbi ib1 vdd 0 dtgm
VIOP   iop   vout 0
VION   ion   vout 0

* --------------------------------------------------------------------------
* A1 position, damping and coupling cells on A1
* --------------------------------------------------------------------------
* The step windows end 59 to 72 ns before the cells track again, so that
* both integrators have settled from the windows' edges when the cells take
* the new level.
XINT1  vg1p vg1n o1p o1n vcm cm1 cm2 iba1 vdd 0 integ cint={cint1}
CW1P   o1p   0  80f   ; A1 output to two cell inputs
CW1N   o1n   0  80f
CWG1P  vg1p  0  60f   ; three cell outputs to A1
CWG1N  vg1n  0  60f
XDK1   trk_l on_l trkg1 trk1 trkb1 on1 onb1 vdd 0 clkdrv
XDK2   trk_l on_l trkg2 trk2 trkb2 on2 onb2 vdd 0 clkdrv
XK1    o1p o1n k1p k1n vcm vb trkg1 trk1 trkb1 on1 onb1 ib3 vdd 0 dtgm
XK2    o1p o1n k2p k2n vcm vb trkg2 trk2 trkb2 on2 onb2 ib2 vdd 0 dtgm
VK1P   k1p   vout 0
VK1N   k1n   vout 0
VK2P   k2p   vout 0
VK2N   k2n   vout 0

VD1P   d1p   0  PWL(0 {0.3+0.075} 325n {0.3+0.075} 325.1n {0.3-0.075})
VD1N   d1n   0  PWL(0 {0.3-0.075} 325n {0.3-0.075} 325.1n {0.3+0.075})
XDD1   trk_ld on_d1 trkgd1 trkd1 trkbd1 ond1 onbd1 vdd 0 clkdrv
XDRV1  d1p d1n vg1p vg1n vcmd vbd trkgd1 trkd1 trkbd1 ond1 onbd1 ibd1 vdd 0 dtgm

* --------------------------------------------------------------------------
* Feedback position, one cell on A2
* --------------------------------------------------------------------------
XINT2  vg2p vg2n o2p o2n vcm cm1 cm2 iba2 vdd 0 integ cint={cint2}
CL2P   o2p   0  2p    ; filter load
CL2N   o2n   0  2p
CW2P   o2p   0  80f   ; A2 output to the feedback cell and the pins
CW2N   o2n   0  80f
CWG2P  vg2p  0  30f
CWG2N  vg2n  0  30f
XDF    trk_l on_l trkgf trkf trkbf onf onbf vdd 0 clkdrv
XFB    o2p o2n fbp fbn vcm vb trkgf trkf trkbf onf onbf ib4 vdd 0 dtgm
VFBP   fbp   vout 0
VFBN   fbn   vout 0

VD2P   d2p   0  PWL(0 {0.3+0.075} 325n {0.3+0.075} 325.1n {0.3-0.075})
VD2N   d2n   0  PWL(0 {0.3-0.075} 325n {0.3-0.075} 325.1n {0.3+0.075})
XDD2   trk_ld on_d2 trkgd2 trkd2 trkbd2 ond2 onbd2 vdd 0 clkdrv
XDRV2  d2p d2n vg2p vg2n vcmd vbd trkgd2 trkd2 trkbd2 ond2 onbd2 ibd2 vdd 0 dtgm

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* The gate plates have no DC path until the first track cycle.
.ic v(o1p)=0.30 v(o1n)=0.30 v(o2p)=0.30 v(o2n)=0.30
.ic v(xref.gp)=0.12 v(xref.gn)=0.12 v(xref.fp)=0.30 v(xref.fn)=0.30
.ic v(xin.gp)=0.12 v(xin.gn)=0.12 v(xin.fp)=0.30 v(xin.fn)=0.30
.ic v(xk1.gp)=0.12 v(xk1.gn)=0.12 v(xk1.fp)=0.30 v(xk1.fn)=0.30
.ic v(xk2.gp)=0.12 v(xk2.gn)=0.12 v(xk2.fp)=0.30 v(xk2.fn)=0.30
.ic v(xfb.gp)=0.12 v(xfb.gn)=0.12 v(xfb.fp)=0.30 v(xfb.fn)=0.30
.ic v(xdrv1.gp)=0.12 v(xdrv1.gn)=0.12 v(xdrv1.fp)=0.30 v(xdrv1.fn)=0.30
.ic v(xdrv2.gp)=0.12 v(xdrv2.gn)=0.12 v(xdrv2.fp)=0.30 v(xdrv2.fn)=0.30

.control
set num_threads=1
save v(tlx) v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(vcm) v(vb) v(vdd) v(xref.sp) v(xref.dp)
save i(vrop) i(vron) i(viop) i(vion) i(vk1p) i(vk1n) i(vk2p) i(vk2n) i(vfbp) i(vfbn)

* A step cap of 200 ps in place of 50 ps read every residual within 0.04
* point at typical and took 57 % less CPU time. The edges set their own steps.
tran 10p 536n 0 200p

* --------------------------------------------------------------------------
* Reference
* --------------------------------------------------------------------------
let iref = i(vrop) - i(vron)
let icm = (i(vrop) + i(vron))/2
meas tran iref_hold avg iref from=435n to=440n
meas tran icm_track find icm at=448.5n
let gm0_ms = 1e3*iref_hold/0.1
let cm_ua = 1e6*icm_track

* --------------------------------------------------------------------------
* Held value of each position
* --------------------------------------------------------------------------
* Held volts are the output current over the reference's, times its 0.1 V,
* read in the hold after the samples at 400 ns (levels steady from 200 ns)
* and 500 ns (first after the change). Node levels are taken as the track pulse
* starts to rise, before any switch moves.
let hin = 0.1*(i(viop) - i(vion))/iref_hold
let ha1 = 0.1*(i(vk1p) - i(vk1n) + i(vk2p) - i(vk2n))/(2*iref_hold)
let ha2 = 0.1*(i(vfbp) - i(vfbn))/iref_hold
let vin = v(inp) - v(inn)
let va1 = v(o1p) - v(o1n)
let va2 = v(o2p) - v(o2n)
meas tran hin_old  avg hin from=435n to=440n
meas tran hin_new  avg hin from=530n to=535n
meas tran ha1_old  avg ha1 from=435n to=440n
meas tran ha1_new  avg ha1 from=530n to=535n
meas tran ha2_old  avg ha2 from=435n to=440n
meas tran ha2_new  avg ha2 from=530n to=535n
meas tran vin_old  find vin when v(tlx)=0.05 rise=8
meas tran vin_new  find vin when v(tlx)=0.05 rise=10
meas tran va1_old  find va1 when v(tlx)=0.05 rise=8
meas tran va1_new  find va1 when v(tlx)=0.05 rise=10
meas tran va2_old  find va2 when v(tlx)=0.05 rise=8
meas tran va2_new  find va2 when v(tlx)=0.05 rise=10

* kick left at the steady level, previous sample across the change
let gin = hin_old/vin_old
let ga1 = ha1_old/va1_old
let ga2 = ha2_old/va2_old
let input_kick_pct = 100*(1 - gin)
let a1_kick_pct    = 100*(1 - ga1)
let a2_kick_pct    = 100*(1 - ga2)
let input_prev_pct = 100*(hin_new - gin*vin_new)/(hin_old - gin*vin_new)
let a1_prev_pct    = 100*(ha1_new - ga1*va1_new)/(ha1_old - ga1*va1_new)
let a2_prev_pct    = 100*(ha2_new - ga2*va2_new)/(ha2_old - ga2*va2_new)
let input_residual_pct = abs(input_prev_pct) + abs(input_kick_pct)
let a1_residual_pct    = abs(a1_prev_pct) + abs(a1_kick_pct)
let a2_residual_pct    = abs(a2_prev_pct) + abs(a2_kick_pct)
let residual_pct = max(input_residual_pct, max(a1_residual_pct, a2_residual_pct))
let a1_step_mv = 1e3*(va1_new - va1_old)
let a2_step_mv = 1e3*(va2_new - va2_old)

* --------------------------------------------------------------------------
* References and headroom of the reference cell in hold
* --------------------------------------------------------------------------
meas tran vcm_hold avg v(vcm) from=435n to=440n
meas tran vb_hold avg v(vb) from=435n to=440n
let tail_sd = v(vdd) - v(xref.sp)
let pair_sd = v(xref.sp) - v(xref.dp)
meas tran tail_sd_min min tail_sd from=435n to=440n
meas tran pair_sd_min min pair_sd from=435n to=440n
meas tran load_ds_min min v(xref.dp) from=435n to=440n
let vcm_mv = 1e3*vcm_hold
let vb_mv = 1e3*vb_hold
let tail_vsd_mv = 1e3*tail_sd_min
let pair_vsd_mv = 1e3*pair_sd_min
let load_vds_mv = 1e3*load_ds_min
print gm0_ms cm_ua
print input_prev_pct input_kick_pct input_residual_pct
print a1_prev_pct a1_kick_pct a1_residual_pct a1_step_mv
print a2_prev_pct a2_kick_pct a2_residual_pct a2_step_mv
print residual_pct
print vcm_mv vb_mv tail_vsd_mv pair_vsd_mv load_vds_mv
.endc
.end
