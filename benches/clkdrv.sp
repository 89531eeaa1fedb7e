clatune clkdrv bench
* ==========================================================================
* clkdrv.sp  Phase driver edges on the switches of one cell
* ==========================================================================
.include spice/dtgm.sp
.include spice/clkdrv.sp
.include spice/bias.sp

* --------------------------------------------------------------------------
* Logic phases through kit buffers, two track and two steer pulses
* --------------------------------------------------------------------------
* The first window opens as the track ends, as the input and feedback
* windows do at n = 15. The second opens mid-frame and ends as the next
* track starts, as every other window does.
VDD    vdd   0  {vdd}
VDDD   vddd  0  {vddd}
VTL    tl    0  PWL(0 0  2n 0  2.1n {vddd}  5.125n {vddd}  5.225n 0
+                  33.25n 0  33.35n {vddd}  36.375n {vddd}  36.475n 0)
VOL    ol    0  PWL(0 0  5.125n 0  5.225n {vddd}  17.625n {vddd}  17.725n 0
+                  23.875n 0  23.975n {vddd}  33.25n {vddd}  33.35n 0)
XBT    trk_l tl vddd 0 sg13g2_buf_4
XBO    on_l  ol vddd 0 sg13g2_buf_1

* the driver loaded by a real cell
IBIAS  vdd   ibias 20u
XBIAS  ibias ib1 ib2 ib3 ib4 iba1 iba2 vcm vb vdd 0 bias
XDRV   trk_l on_l trkg trk trkb on onb vdd 0 clkdrv
XCELL  vcm vcm vcm vcm vcm vb trkg trk trkb on onb ib1 vdd 0 dtgm

* --------------------------------------------------------------------------
* Switch thresholds
* --------------------------------------------------------------------------
* A switch opens, or starts to conduct, when its gate crosses the voltage
* at which a diode-connected copy of it carries 100 nA x W/L with its source
* at the switch's source-side level: vb for the gate plate, vcm for the far
* plate and for its V_CM switch, which is the same device. The copies sit on
* bench sources that repeat vb and vcm, so they follow the corner and load
* neither. The cell's inputs are at vcm, the far plate's source level.
EVB    vbcopy  0  vb   0  1
EVCM   vcmcopy 0  vcm  0  1
IGATE  vdd   vtgate 15.4u                                                             ; 100 nA x 20/0.13
XGATE  vtgate vtgate vbcopy 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; gate-plate switch
IFAR   vdd   vtfar  20u                                                               ; 100 nA x 40/0.2
XFAR   vtfar vtfar vcmcopy 0 sg13_lv_nmos w=40u l=0.2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u ; far-plate and V_CM switches

* The gate plates have no DC path until the first track cycle.
.ic v(xcell.gp)=0.12 v(xcell.gn)=0.12 v(xcell.fp)=0.30 v(xcell.fn)=0.30

.control
set num_threads=1
tran 2p 40n 0 5p

* edges and steering at half the supply
let half = 0.5*v(vdd)
let low  = 0.1*v(vdd)
let high = 0.9*v(vdd)
meas tran vhalf find half at=1n
meas tran vlow  find low  at=1n
meas tran vhigh find high at=1n
meas tran trk_f   when v(trk)=vhalf  fall=1
meas tran trkb_r  when v(trkb)=vhalf rise=1
meas tran trk_r   when v(trk)=vhalf  rise=1
meas tran trkb_f  when v(trkb)=vhalf fall=1
meas tran on_first when v(on)=vhalf  rise=1
meas tran on_r    when v(on)=vhalf   rise=2
meas tran on_f    when v(on)=vhalf   fall=2
meas tran onb_r   when v(onb)=vhalf  rise=2
meas tran onb_f   when v(onb)=vhalf  fall=2
meas tran onl_r   when v(on_l)=vhalf rise=2
meas tran onl_f   when v(on_l)=vhalf fall=2
meas tran trk_rise  trig v(trk)  val=vlow  rise=1 targ v(trk)  val=vhigh rise=1
meas tran trk_fall  trig v(trk)  val=vhigh fall=1 targ v(trk)  val=vlow  fall=1
meas tran trkb_rise trig v(trkb) val=vlow  rise=1 targ v(trkb) val=vhigh rise=1
meas tran trkb_fall trig v(trkb) val=vhigh fall=1 targ v(trkb) val=vlow  fall=1
meas tran trkg_rise trig v(trkg) val=vlow  rise=1 targ v(trkg) val=vhigh rise=1
meas tran trkg_fall trig v(trkg) val=vhigh fall=1 targ v(trkg) val=vlow  fall=1
let edge_ps = 1e12*max(max(max(trk_rise, trk_fall), max(trkb_rise, trkb_fall)), max(trkg_rise, trkg_fall))
let cross_ps = 1e12*max(abs(trk_f - trkb_r), abs(trk_r - trkb_f))
let overlap_rise_ps = 1e12*(onb_f - on_r)
let overlap_fall_ps = 1e12*(on_f - onb_r)
let on_asym_ps = 1e12*abs((on_f - onl_f) - (on_r - onl_r))
let trk_before_on_ps = 1e12*(on_first - trk_f)

* switch order at the sample and at the start of track
meas tran vt_gate find v(vtgate) at=1n
meas tran vt_far  find v(vtfar)  at=1n
let gate_drive = v(trkg) - v(vtgate)
let far_drive  = v(trk) - v(vtfar)
let vcm_drive  = v(trkb) - v(vtfar)
meas tran gate_open when gate_drive=0 fall=1
meas tran far_open  when far_drive=0  fall=1
meas tran vcm_on    when vcm_drive=0  rise=1
meas tran vcm_off   when vcm_drive=0  fall=1
meas tran far_close when far_drive=0  rise=1
let gate_first_ps = 1e12*(far_open - gate_open)
let vcm_after_ps  = 1e12*(vcm_on - max(gate_open, far_open))
let vcm_off_ps    = 1e12*(far_close - vcm_off)

print edge_ps cross_ps overlap_rise_ps overlap_fall_ps on_asym_ps trk_before_on_ps
print gate_first_ps vcm_after_ps vcm_off_ps
.endc
.end
