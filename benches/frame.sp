clatune frame bench
* ==========================================================================
* frame.sp  Charge line, sample gain and previous sample on A1
* ==========================================================================
.include spice/dtgm.sp
.include spice/clkdrv.sp
.include spice/bias.sp
.include spice/opamp.sp
.include spice/integ.sp

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
VDD    vdd   0  {vdd}
VDDD   vddd  0  {vddd}
VOUT   vout  0  0.3
IBIAS  vdd   ibias 20u
XBIAS  ibias ib1 ib2 ib3 ib4 iba1 iba2 vcm vb vdd 0 bias

* --------------------------------------------------------------------------
* Phases
* --------------------------------------------------------------------------
* Every cell tracks in cycle 15 of each 50 ns frame. A1's CMFB runs on the
* generator's phases, cycles 1 to 2 and 7 to 8. The steering windows of 2,
* 4, 8, 12 and 15 cycles fall in frames 8, 11, 14, 17 and 20, each ending
* where the track cycle starts. Two frames with no window follow each one,
* so that A1 settles and the sampling cells take its new level twice.
VTL    tl    0  PULSE(0 {vddd} 46.875n 100p 100p 3.025n 50n)
VC1L   c1l   0  PULSE(0 {vddd} 3.125n 100p 100p 6.15n 50n)
VC2L   c2l   0  PULSE(0 {vddd} 21.875n 100p 100p 6.15n 50n)
VWL    wl    0  PWL(0 0
+                   440.625n  0 440.725n  {vddd} 446.875n  {vddd} 446.975n  0
+                   584.375n  0 584.475n  {vddd} 596.875n  {vddd} 596.975n  0
+                   721.875n  0 721.975n  {vddd} 746.875n  {vddd} 746.975n  0
+                   859.375n  0 859.475n  {vddd} 896.875n  {vddd} 896.975n  0
+                   1000n     0 1000.1n   {vddd} 1046.875n {vddd} 1046.975n 0)
XBT    trk_l tl    vddd 0 sg13g2_buf_4
XBC1   cm1   c1l   vddd 0 sg13g2_buf_1
XBC2   cm2   c2l   vddd 0 sg13g2_buf_1
XBW    on_w  wl    vddd 0 sg13g2_buf_4
VOL    on_l  0  {vddd}

* --------------------------------------------------------------------------
* Steering cell into A1
* --------------------------------------------------------------------------
* The input is negative, so A1 walks down from +80 to +95 mV and ends near
* -73 to -87 mV after the five windows.
VSIP   sinp  0  {0.3-0.05}
VSIN   sinn  0  {0.3+0.05}
XDS    trk_l on_w trks trkbs ons onbs vdd 0 clkdrv
XSTR   sinp sinn sop son vcm vb trks trkbs ons onbs ib1 vdd 0 dtgm
VSOP   sop   vg1p 0
VSON   son   vg1n 0

* --------------------------------------------------------------------------
* A1 and the two cells that sample it
* --------------------------------------------------------------------------
* The damping and coupling cells stay steered into the stiff 0.3 V, so
* their output currents read the held samples.
XINT1  vg1p vg1n o1p o1n vcm cm1 cm2 iba1 vdd 0 integ cint={cint1}
XDK1   trk_l on_l trk1 trkb1 on1 onb1 vdd 0 clkdrv
XDK2   trk_l on_l trk2 trkb2 on2 onb2 vdd 0 clkdrv
XK1    o1p o1n k1p k1n vcm vb trk1 trkb1 on1 onb1 ib2 vdd 0 dtgm
XK2    o1p o1n k2p k2n vcm vb trk2 trkb2 on2 onb2 ib3 vdd 0 dtgm
VK1P   k1p   vout 0
VK1N   k1n   vout 0
VK2P   k2p   vout 0
VK2N   k2n   vout 0

* estimated wire loads, as in the filter
CWGP   vg1p  0  60f
CWGN   vg1n  0  60f
CWOP   o1p   0  80f
CWON   o1n   0  80f

* --------------------------------------------------------------------------
* Reference cell, stiff 100 mV differential input
* --------------------------------------------------------------------------
VRP    rinp  0  {0.3+0.05}
VRN    rinn  0  {0.3-0.05}
XDR    trk_l on_l trkr trkbr onr onbr vdd 0 clkdrv
XREF   rinp rinn rop ron vcm vb trkr trkbr onr onbr ib4 vdd 0 dtgm
VROP   rop   vout 0
VRON   ron   vout 0

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* Only o1p is set, and A1's CMFB places o1n. With both outputs set, the
* op-amp's first stage starts up to 0.09 V off its level, and the level
* shift to its output PMOS (50 kohm, 3.6 pF) still moves the sample gain by
* up to 1.7 % at 400 ns.
.ic v(o1p)=0.365

* The gate plates have no DC path until the first track cycle. The sampling
* cells start near A1's level, because their previous sample on A1 falls
* only to about a fifth at each track.
.ic v(xstr.gp)=0.17 v(xstr.gn)=0.07 v(xstr.fp)=0.30 v(xstr.fn)=0.30
.ic v(xk1.gp)=0.07  v(xk1.gn)=0.17  v(xk1.fp)=0.30  v(xk1.fn)=0.30
.ic v(xk2.gp)=0.07  v(xk2.gn)=0.17  v(xk2.fp)=0.30  v(xk2.fn)=0.30
.ic v(xref.gp)=0.07 v(xref.gn)=0.17 v(xref.fp)=0.30 v(xref.fn)=0.30

.control
set num_threads=1
save v(o1p) v(o1n) v(trk1) i(vrop) i(vron) i(vk1p) i(vk1n) i(vk2p) i(vk2n)

* A 100 ps step limit reads every held value within 0.03 mV of a 50 ps
* limit, in half the time.
tran 10p 1195n 0 100p

* --------------------------------------------------------------------------
* Held values in volts
* --------------------------------------------------------------------------
* The reference cell turns the sampling cells' output current into the
* held differential voltage, so Gm0 cancels.
let vin = -0.1
let va1 = v(o1p) - v(o1n)
let iref = i(vrop) - i(vron)
let held = 0.1*(i(vk1p) - i(vk1n) + i(vk2p) - i(vk2n))/(2*iref)
meas tran iref_hold avg iref from=430n to=445n
let gm0_ms = 1e3*iref_hold/0.1
let vin_mv = 1e3*vin

* --------------------------------------------------------------------------
* A1 before each track cycle, and at each sample
* --------------------------------------------------------------------------
* The sample is taken where trk of a sampling cell falls through 0.6 V.
meas tran settled6  avg va1 from=344n to=346.5n
meas tran settled7  avg va1 from=394n to=396.5n
meas tran settled9  avg va1 from=494n to=496.5n
meas tran settled10 avg va1 from=544n to=546.5n
meas tran settled12 avg va1 from=644n to=646.5n
meas tran settled13 avg va1 from=694n to=696.5n
meas tran settled15 avg va1 from=794n to=796.5n
meas tran settled16 avg va1 from=844n to=846.5n
meas tran settled18 avg va1 from=944n to=946.5n
meas tran settled19 avg va1 from=994n to=996.5n
meas tran settled21 avg va1 from=1094n to=1096.5n

meas tran sampled7  find va1 when v(trk1)=0.6 fall=1 td=390n
meas tran sampled8  find va1 when v(trk1)=0.6 fall=1 td=440n
meas tran sampled10 find va1 when v(trk1)=0.6 fall=1 td=540n
meas tran sampled11 find va1 when v(trk1)=0.6 fall=1 td=590n
meas tran sampled13 find va1 when v(trk1)=0.6 fall=1 td=690n
meas tran sampled14 find va1 when v(trk1)=0.6 fall=1 td=740n
meas tran sampled16 find va1 when v(trk1)=0.6 fall=1 td=840n
meas tran sampled17 find va1 when v(trk1)=0.6 fall=1 td=890n
meas tran sampled19 find va1 when v(trk1)=0.6 fall=1 td=990n
meas tran sampled20 find va1 when v(trk1)=0.6 fall=1 td=1040n

* --------------------------------------------------------------------------
* Charge line
* --------------------------------------------------------------------------
* The settled change is read a whole frame after the window. The change
* between the samples before and after the window is printed beside it.
let dv_w2  = (settled9 - settled7)/vin
let dv_w4  = (settled12 - settled10)/vin
let dv_w8  = (settled15 - settled13)/vin
let dv_w12 = (settled18 - settled16)/vin
let dv_w15 = (settled21 - settled19)/vin

let dvnext_w2  = (sampled8 - sampled7)/vin
let dvnext_w4  = (sampled11 - sampled10)/vin
let dvnext_w8  = (sampled14 - sampled13)/vin
let dvnext_w12 = (sampled17 - sampled16)/vin
let dvnext_w15 = (sampled20 - sampled19)/vin

* --------------------------------------------------------------------------
* Sample gain and previous sample
* --------------------------------------------------------------------------
* A1 stands still from the start, so the sample at 400 ns carries no
* previous sample.
meas tran held8  avg held from=430n to=445n
let sample_gain = held8/settled7

* After a window the sampling cells take A1's settled level twice. Each
* track leaves the previous sample's share of the distance to the final
* held value, so the second step over the first gives that share. The
* sample gain times the level misses the final value by up to 0.3 mV, a
* large part of a 1 to 5 mV step, so it is not used. A window whose first
* step is below 0.5 mV is left out.
meas tran held9  avg held from=480n to=495n
meas tran held10 avg held from=530n to=545n
meas tran held11 avg held from=580n to=595n
meas tran held12 avg held from=630n to=645n
meas tran held13 avg held from=680n to=695n
meas tran held14 avg held from=730n to=745n
meas tran held15 avg held from=780n to=795n
meas tran held16 avg held from=830n to=845n
meas tran held17 avg held from=880n to=895n
meas tran held18 avg held from=930n to=945n
meas tran held19 avg held from=980n to=995n
meas tran held20 avg held from=1030n to=1045n
meas tran held21 avg held from=1080n to=1095n
meas tran held22 avg held from=1130n to=1145n
meas tran held23 avg held from=1180n to=1195n

let prev_sum = 0
let prev_count = 0
let prev_w2 = 100*(held11 - held10)/(held10 - held9)
if abs(held10 - held9) > 0.5e-3
  let prev_sum = prev_sum + prev_w2
  let prev_count = prev_count + 1
end
let prev_w4 = 100*(held14 - held13)/(held13 - held12)
if abs(held13 - held12) > 0.5e-3
  let prev_sum = prev_sum + prev_w4
  let prev_count = prev_count + 1
end
let prev_w8 = 100*(held17 - held16)/(held16 - held15)
if abs(held16 - held15) > 0.5e-3
  let prev_sum = prev_sum + prev_w8
  let prev_count = prev_count + 1
end
let prev_w12 = 100*(held20 - held19)/(held19 - held18)
if abs(held19 - held18) > 0.5e-3
  let prev_sum = prev_sum + prev_w12
  let prev_count = prev_count + 1
end
let prev_w15 = 100*(held23 - held22)/(held22 - held21)
if abs(held22 - held21) > 0.5e-3
  let prev_sum = prev_sum + prev_w15
  let prev_count = prev_count + 1
end
let prev_pct = prev_sum/prev_count

print vin_mv
print dv_w2 dv_w4 dv_w8 dv_w12 dv_w15
print dvnext_w2 dvnext_w4 dvnext_w8 dvnext_w12 dvnext_w15
print sample_gain prev_pct gm0_ms
.endc
.end
