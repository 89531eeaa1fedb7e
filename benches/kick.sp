clatune kick bench
* ==========================================================================
* kick.sp  A1 settling after the hold capacitors' kick
* ==========================================================================
.include spice/dtgm.sp
.include spice/clkdrv.sp
.include spice/bias.sp
.include spice/opamp.sp
.include spice/integ.sp

.param track = 1   ; track cycles ending at 100 ns, stepped by the control loop

* --------------------------------------------------------------------------
* Supplies, bias and phases
* --------------------------------------------------------------------------
* The driver has a bias block of its own, so that its steering stays off
* the V_CM and V_B of A1 and the two cells.
VDD    vdd   0  {vdd}
VOUT   vout  0  0.3
VDDD   vddd  0  {vddd}
IBIAS  vdd   ibias  20u
IBIASD vdd   ibiasd 20u
XBIAS  ibias  ib1 ib2 ib3 ib4 iba1 iba2 vcm vb vdd 0 bias
XBIASD ibiasd ibd1 ibd2 ibd3 ibd4 ibda1 ibda2 vcmd vbd vdd 0 bias

* One track, in the last cycles of the second frame. The driver's window
* ends 60 ns earlier, so that A1 has settled from its edges.
VTL    tl    0  PULSE(0 {vddd} {100n-track*3.125n} 100p 100p {track*3.125n-0.1n} 1u)
XBT    trk_l tl vddd 0 sg13g2_buf_4
VOL    on_l  0  {vddd}

* CMFB on the generator's phases, cycles 1 to 2 and 7 to 8
VC1L   c1l   0  PULSE(0 {vddd} 3.125n 100p 100p 6.15n 50n)
VC2L   c2l   0  PULSE(0 {vddd} 21.875n 100p 100p 6.15n 50n)
XBC1   cm1   c1l vddd 0 sg13g2_buf_1
XBC2   cm2   c2l vddd 0 sg13g2_buf_1

* --------------------------------------------------------------------------
* A1 with the filter's wire loads
* --------------------------------------------------------------------------
XINT1  vg1p vg1n o1p o1n vcm cm1 cm2 iba1 vdd 0 integ cint={cint1}
CW1P   o1p   0  80f   ; A1 output to two cell inputs
CW1N   o1n   0  80f
CWG1P  vg1p  0  60f   ; three cell outputs to A1
CWG1N  vg1n  0  60f

* --------------------------------------------------------------------------
* Damping and coupling cells
* --------------------------------------------------------------------------
* Both stay steered into a stiff 0.3 V. They start in hold with a zero
* sample, so that their first track sees the whole step as A1's change.
XDK1   trk_l on_l trkg1 trk1 trkb1 on1 onb1 vdd 0 clkdrv
XDK2   trk_l on_l trkg2 trk2 trkb2 on2 onb2 vdd 0 clkdrv
XK1    o1p o1n k1p k1n vcm vb trkg1 trk1 trkb1 on1 onb1 ib3 vdd 0 dtgm
XK2    o1p o1n k2p k2n vcm vb trkg2 trk2 trkb2 on2 onb2 ib2 vdd 0 dtgm
VK1P   k1p   vout 0
VK1N   k1n   vout 0
VK2P   k2p   vout 0
VK2N   k2n   vout 0

* --------------------------------------------------------------------------
* Driver
* --------------------------------------------------------------------------
* The driver's phases are bench sources, because it samples its stiff
* -150 mV only once, up to 3 ns, and then holds it. Its held gate voltage
* over that input is the cells' hold gain, so no reference cell is needed.
* One 8-cycle window from 5 ns steps A1 by about -48 mV.
VDP    dp    vcmd  -0.075
VDN    dn    vcmd   0.075
VTGD   trkgd 0  PWL(0 {vdd} 3n {vdd} 3.1n 0)
VTD    trkd  0  PWL(0 {vdd} 3.2n {vdd} 3.3n 0)
VTBD   trkbd 0  PWL(0 0 3.4n 0 3.5n {vdd})
VOND   ond   0  PWL(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0)
VONBD  onbd  0  PWL(0 {vdd} 5.1n {vdd} 5.2n 0 30.1n 0 30.2n {vdd})
XDRV   dp dn vg1p vg1n vcmd vbd trkgd trkd trkbd ond onbd ibd1 vdd 0 dtgm

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
.ic v(o1p)=0.30 v(o1n)=0.30
.ic v(xk1.gp)=0.12 v(xk1.gn)=0.12 v(xk1.fp)=0.30 v(xk1.fn)=0.30
.ic v(xk2.gp)=0.12 v(xk2.gn)=0.12 v(xk2.fp)=0.30 v(xk2.fn)=0.30

.control
set num_threads=1
save v(o1p) v(o1n) v(xk1.gp) v(xk1.gn) v(xk2.gp) v(xk2.gn) v(xdrv.gp) v(xdrv.gn) v(dp) v(dn)
foreach t 1 2 3
  alterparam track = $t
  reset
  tran 10p 140n 0 50p

  * hold gain and held error
  let v1 = v(o1p) - v(o1n)
  let held = (v(xk1.gn) - v(xk1.gp) + v(xk2.gn) - v(xk2.gp))/2
  let reference = v(xdrv.gn) - v(xdrv.gp)
  let driver = v(dp) - v(dn)
  meas tran reference_hold avg reference from=40n to=45n
  meas tran driver_hold avg driver from=40n to=45n
  meas tran held_hold avg held from=125n to=135n
  meas tran v1_start find v1 at=4n
  meas tran v1_settled find v1 at=139n
  let gain = reference_hold/driver_hold
  let step = v1_settled - v1_start
  let held_error_pct = 100*(held_hold/gain - v1_settled)/step
  let step_mv = 1e3*step

  * slow part after the track
  * V1 is read 10 and 18 ns after the track, before the cm2 phase at
  * 121.9 ns. Reads that do not decay leave the time constant at 0.
  meas tran v1_a find v1 at=110n
  meas tran v1_b find v1 at=118n
  let slow_pct = 100*(v1_a - v1_settled)/step
  let ratio = (v1_b - v1_settled)/(v1_a - v1_settled)
  let slow_tau_ns = 0
  if ratio > 0
    if ratio < 1
      let slow_tau_ns = 8/ln(1/ratio)
    end
  end
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
let held_error_1_pct = tran1.held_error_pct
let held_error_2_pct = tran2.held_error_pct
let held_error_3_pct = tran3.held_error_pct
let slow_1_pct       = tran1.slow_pct
let slow_2_pct       = tran2.slow_pct
let slow_3_pct       = tran3.slow_pct
let slow_tau_1_ns    = tran1.slow_tau_ns
let slow_tau_2_ns    = tran2.slow_tau_ns
let slow_tau_3_ns    = tran3.slow_tau_ns
let step_mv          = tran1.step_mv
let gain             = tran1.gain
print held_error_1_pct held_error_2_pct held_error_3_pct
print slow_1_pct slow_2_pct slow_3_pct
print slow_tau_1_ns slow_tau_2_ns slow_tau_3_ns
print step_mv gain
.endc
.end
