clatune cell bench
* ==========================================================================
* cell.sp  Gm0 and common-mode current of one dtgm
* ==========================================================================
.include spice/dtgm.sp
.include spice/bias.sp

* --------------------------------------------------------------------------
* Bias, and a 100 mV differential input held after one track cycle
* --------------------------------------------------------------------------
VDD    vdd   0  {vdd}
IBIAS  vdd   ibias 20u
XBIAS  ibias ib1 ib2 ib3 ib4 iba1 iba2 vcm vb vdd 0 bias
VIP    vinp  0  {0.3+0.05}
VIN    vinn  0  {0.3-0.05}
VTRK   trk   0  PWL(0 {vdd} 3n {vdd} 3.1n 0)
VTRKB  trkb  0  PWL(0 0 3n 0 3.1n {vdd})
VON    on    0  {vdd}
VONB   onb   0  0

* outputs held at vcm, so their currents are the cell's own
XCELL  vinp vinn outp outn vcm vb trk trkb on onb ib1 vdd 0 dtgm
VOP    outp  vcm 0
VON2   outn  vcm 0

.control
set num_threads=1
tran 10p 10n
meas tran ip_track find i(vop)  at=2.5n
meas tran in_track find i(von2) at=2.5n
meas tran ip_hold  find i(vop)  at=9n
meas tran in_hold  find i(von2) at=9n
let gm0_ms = 1e3*(ip_hold - in_hold)/0.1
let cm_ua = 1e6*(ip_track + in_track)/2
print gm0_ms cm_ua
.endc
.end
