clatune cell bench
* ==========================================================================
* cell.sp  Gm0 and track residual of the dtgm cell
* ==========================================================================
.include spice/dtgm.sp
.include spice/clkdrv.sp
.include spice/bias.sp
.include spice/opamp.sp
.include spice/integ.sp

* --------------------------------------------------------------------------
* Supplies, bias and phases
* --------------------------------------------------------------------------
* One track cycle a 50 ns frame, ending at every multiple of 50 ns,
* through kit buffers and a clkdrv for each cell as in the filter. The
* figures are taken from 400 ns on, when the CMFB of A1 has settled. Every
* cell stays steered to its output, held at 0.3 V, so its output current
* reads the held sample.
VDD    vdd   0  {vdd}
VOUT   vout  0  0.3
VDDD   vddd  0  {vddd}
IBIAS  vdd   ibias 20u
XBIAS  ibias ib1 ib2 ib3 ib4 iba1 iba2 vcm vb vdd 0 bias
VTL    tl    0  PULSE(0 {vddd} 46.875n 100p 100p 3.025n 50n)
XBT    trk_l tl vddd 0 sg13g2_buf_4
VOL    on_l  0  {vddd}

* --------------------------------------------------------------------------
* Reference cell, stiff 100 mV differential input
* --------------------------------------------------------------------------
VRP    rinp  0  {0.3+0.05}
VRN    rinn  0  {0.3-0.05}
XDR    trk_l on_l trkr trkbr onr onbr vdd 0 clkdrv
XREF   rinp rinn rop ron vcm vb trkr trkbr onr onbr ib1 vdd 0 dtgm
VROP   rop   vout 0
VRON   ron   vout 0

* --------------------------------------------------------------------------
* Previous sample, 25 ohm a side, input reversed at 420 ns
* --------------------------------------------------------------------------
VPP    ppsrc 0  PWL(0 {0.3+0.05} 420n {0.3+0.05} 420.1n {0.3-0.05})
VPN    pnsrc 0  PWL(0 {0.3-0.05} 420n {0.3-0.05} 420.1n {0.3+0.05})
RPP    ppsrc pinp 25
RPN    pnsrc pinn 25
XDP    trk_l on_l trkp trkbp onp onbp vdd 0 clkdrv
XPRV   pinp pinn pop pon vcm vb trkp trkbp onp onbp ib2 vdd 0 dtgm
VPOP   pop   vout 0
VPON   pon   vout 0

* --------------------------------------------------------------------------
* Kick on A1, loaded by the damping and coupling cells
* --------------------------------------------------------------------------
* A1 holds 100 mV differential on C1 with no cell steered into it. Its
* CMFB runs on the generator's phases, cycles 1 to 2 and 7 to 8.
VC1L   c1l   0  PULSE(0 {vddd} 3.125n 100p 100p 6.15n 50n)
VC2L   c2l   0  PULSE(0 {vddd} 21.875n 100p 100p 6.15n 50n)
XBC1   cm1   c1l vddd 0 sg13g2_buf_1
XBC2   cm2   c2l vddd 0 sg13g2_buf_1
XINT1  vg1p vg1n o1p o1n vcm cm1 cm2 iba1 vdd 0 integ cint={cint1}
XDK1   trk_l on_l trk1 trkb1 on1 onb1 vdd 0 clkdrv
XDK2   trk_l on_l trk2 trkb2 on2 onb2 vdd 0 clkdrv
XK1    o1p o1n k1p k1n vcm vb trk1 trkb1 on1 onb1 ib3 vdd 0 dtgm
XK2    o1p o1n k2p k2n vcm vb trk2 trkb2 on2 onb2 ib4 vdd 0 dtgm
VK1P   k1p   vout 0
VK1N   k1n   vout 0
VK2P   k2p   vout 0
VK2N   k2n   vout 0

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* The gate plates have no DC path until the first track cycle.
.ic v(o1p)=0.35 v(o1n)=0.25
.ic v(xref.gp)=0.12 v(xref.gn)=0.12 v(xref.fp)=0.30 v(xref.fn)=0.30
.ic v(xprv.gp)=0.12 v(xprv.gn)=0.12 v(xprv.fp)=0.30 v(xprv.fn)=0.30
.ic v(xk1.gp)=0.12 v(xk1.gn)=0.12 v(xk1.fp)=0.30 v(xk1.fn)=0.30
.ic v(xk2.gp)=0.12 v(xk2.gn)=0.12 v(xk2.fp)=0.30 v(xk2.fn)=0.30

.control
set num_threads=1
save v(o1p) v(o1n) v(vcm) v(vb) v(vdd) v(xref.sp) v(xref.dp) i(vrop) i(vron) i(vpop) i(vpon) i(vk1p) i(vk1n) i(vk2p) i(vk2n)
tran 10p 550n 0 50p

* Gm0 and CM current of the reference
let iref = i(vrop) - i(vron)
let icm = (i(vrop) + i(vron))/2
meas tran iref_hold avg iref from=440n to=445n
meas tran icm_track find icm at=448.5n
let gm0_ms = 1e3*iref_hold/0.1
let cm_ua = 1e6*icm_track

* previous sample left on C_H
let iprv = i(vpop) - i(vpon)
meas tran iprv_first  avg iprv from=440n to=445n
meas tran iprv_second avg iprv from=490n to=495n
meas tran iprv_third  avg iprv from=540n to=545n
let prev_pct = 100*(iprv_second - iprv_third)/(iprv_first - iprv_third)

* kick on A1 and what is left of it in the sample
let va1 = v(o1p) - v(o1n)
meas tran va1_before find va1 at=396n
meas tran va1_dip min va1 from=396.5n to=400.5n
let ikick = (i(vk1p) - i(vk1n) + i(vk2p) - i(vk2n))/2
meas tran ikick_hold avg ikick from=440n to=445n
let kick_pct = 100*(va1_before - va1_dip)/va1_before
let kick_left_pct = 100*(1 - (ikick_hold/iref_hold)*0.1/va1_before)

let residual_pct = abs(prev_pct) + abs(kick_left_pct)
let va1_mv = 1e3*va1_before

* references and headroom of the reference cell in hold
meas tran vcm_hold avg v(vcm) from=440n to=445n
meas tran vb_hold avg v(vb) from=440n to=445n
let tail_sd = v(vdd) - v(xref.sp)
let pair_sd = v(xref.sp) - v(xref.dp)
meas tran tail_sd_min min tail_sd from=440n to=445n
meas tran pair_sd_min min pair_sd from=440n to=445n
meas tran load_ds_min min v(xref.dp) from=440n to=445n
let vcm_mv = 1e3*vcm_hold
let vb_mv = 1e3*vb_hold
let tail_vsd_mv = 1e3*tail_sd_min
let pair_vsd_mv = 1e3*pair_sd_min
let load_vds_mv = 1e3*load_ds_min
print gm0_ms cm_ua prev_pct kick_pct kick_left_pct residual_pct va1_mv
print vcm_mv vb_mv tail_vsd_mv pair_vsd_mv load_vds_mv
.endc
.end
