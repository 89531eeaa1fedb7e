clatune dtgm charge bench
* ==========================================================================
* dtgm.sp  Charge of one dtgm cell against window length
* ==========================================================================
.include spice/dtgm.sp
.include spice/clkdrv.sp
.include spice/bias.sp

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
VDD    vdd   0  {vdd}
VDDD   vddd  0  {vddd}
VOUT   vout  0  0.3
IBIAS  vdd   ibias 20u
XBIAS  ibias ib1 vdd vdd vdd vdd vdd vcm vb vdd 0 bias

* --------------------------------------------------------------------------
* Phases
* --------------------------------------------------------------------------
* One 3.125 ns track cycle ends every 50 ns frame. The steering windows of
* 4, 8 and 15 cycles fall in the fourth, fifth and sixth frames, each
* ending where a track cycle starts. The first three track cycles are left
* to settle the held sample, because the first one starts from the .ic
* values and keeps about 3 % of that step at slow_cold.
VTL    tl    0  PULSE(0 {vddd} 46.875n 100p 100p 3.025n 50n)
VW4    w4    0  PULSE(0 {vddd} 184.375n 100p 100p 12.4n 1u)
VW8    w8    0  PULSE(0 {vddd} 221.875n 100p 100p 24.9n 1u)
VW15   w15   0  PULSE(0 {vddd} 250n 100p 100p 46.775n 1u)
XBT    trk_l tl vddd 0 sg13g2_buf_4
XOW    onw   w4 w8 w15 vddd 0 sg13g2_or3_1
XBO    on_l  onw vddd 0 sg13g2_buf_4

* --------------------------------------------------------------------------
* Cell under test, stiff 100 mV differential input
* --------------------------------------------------------------------------
VIP    inp   0  {0.3+0.05}
VIN    inn   0  {0.3-0.05}
XDR    trk_l on_l trkg trk trkb on onb vdd 0 clkdrv
XDUT   inp inn op on_out vcm vb trkg trk trkb on onb ib1 vdd 0 dtgm
VOP    op     vout 0
VON    on_out vout 0

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* The gate plates have no DC path until the first track cycle.
.ic v(xdut.gp)=0.12 v(xdut.gn)=0.12 v(xdut.fp)=0.30 v(xdut.fn)=0.30

.control
set num_threads=1
save i(vop) i(von)
tran 10p 300n 0 50p

* Each integral starts 0.5 ns before its window and ends 1 ns after it, so
* the driver delays and the make-before-break overlap stay inside.
let idiff = i(vop) - i(von)
meas tran q4  integ idiff from=183.875n to=197.875n
meas tran q8  integ idiff from=221.375n to=247.875n
meas tran q15 integ idiff from=249.5n   to=297.875n

let charge_err_pct   = abs(100*(q8/(2*q4) - 1))
let charge15_err_pct = abs(100*(q15/(3.75*q4) - 1))
let q4_fc = 1e15*q4
print q4_fc charge_err_pct charge15_err_pct
.endc
.end
