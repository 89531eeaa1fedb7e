clatune frame bench
* ==========================================================================
* frame.sp  Charge lines, sample leads and previous sample of A1 and A2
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
XDS    trk_l on_w trkgs trks trkbs ons onbs vdd 0 clkdrv
XSTR   sinp sinn sop son vcm vb trkgs trks trkbs ons onbs ib1 vdd 0 dtgm
VSOP   sop   vg1p 0
VSON   son   vg1n 0

* --------------------------------------------------------------------------
* A1 and the two cells that sample it
* --------------------------------------------------------------------------
* The damping and coupling cells stay steered into the stiff 0.3 V, so
* their output currents read the held samples.
XINT1  vg1p vg1n o1p o1n vcm cm1 cm2 iba1 vdd 0 integ cint={cint1}
XDK1   trk_l on_l trkg1 trk1 trkb1 on1 onb1 vdd 0 clkdrv
XDK2   trk_l on_l trkg2 trk2 trkb2 on2 onb2 vdd 0 clkdrv
XK1    o1p o1n k1p k1n vcm vb trkg1 trk1 trkb1 on1 onb1 ib2 vdd 0 dtgm
XK2    o1p o1n k2p k2n vcm vb trkg2 trk2 trkb2 on2 onb2 ib3 vdd 0 dtgm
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
* A2 with its own bias, steering cell and feedback cell
* --------------------------------------------------------------------------
* The same windows steer a second cell into A2, loaded as in the filter by
* the next stage's 2 pF and the feedback cell. A2 walks down from about
* +40 mV by the same 41 cycles of charge, a fifth of A1's swing.
IBIAS2 vdd   ibias2 20u
XBIAS2 ibias2 jb1 jb2 jb3 jb4 jba1 jba2 vcm2 vb2 vdd 0 bias
XDS2   trk_l on_w trkgs2 trks2 trkbs2 ons2 onbs2 vdd 0 clkdrv
XSTR2  sinp sinn s2op s2on vcm2 vb2 trkgs2 trks2 trkbs2 ons2 onbs2 jb1 vdd 0 dtgm
VS2OP  s2op  vg2p 0
VS2ON  s2on  vg2n 0
XINT2  vg2p vg2n o2p o2n vcm2 cm1 cm2 jba1 vdd 0 integ cint={cint2}
XDF    trk_l on_l trkgf trkf trkbf onf onbf vdd 0 clkdrv
XFB    o2p o2n fbp fbn vcm2 vb2 trkgf trkf trkbf onf onbf jb2 vdd 0 dtgm
VFBP   fbp   vout 0
VFBN   fbn   vout 0
CL2P   o2p   0  2p
CL2N   o2n   0  2p

* estimated wire loads, as in the filter
CW2GP  vg2p  0  30f
CW2GN  vg2n  0  30f
CW2OP  o2p   0  80f
CW2ON  o2n   0  80f

* --------------------------------------------------------------------------
* Input cell from the 50 ohm source
* --------------------------------------------------------------------------
* The source steps by 200 mV in the track cycles of frames 8, 14 and 20,
* so the cell takes a large new value after each step.
VINP   inpsrc 0  PWL(0 0.35 446.9n 0.35 447n 0.25 746.9n 0.25 747n 0.35 1046.9n 0.35 1047n 0.25)
VINN   innsrc 0  PWL(0 0.25 446.9n 0.25 447n 0.35 746.9n 0.35 747n 0.25 1046.9n 0.25 1047n 0.35)
RINP   inpsrc xinp 25
RINN   innsrc xinn 25
XDI    trk_l on_l trkgi trki trkbi oni onbi vdd 0 clkdrv
XIN    xinp xinn inop inon vcm2 vb2 trkgi trki trkbi oni onbi jb3 vdd 0 dtgm
VINOP  inop  vout 0
VINON  inon  vout 0

* --------------------------------------------------------------------------
* Reference cell, stiff 100 mV differential input
* --------------------------------------------------------------------------
VRP    rinp  0  {0.3+0.05}
VRN    rinn  0  {0.3-0.05}
XDR    trk_l on_l trkgr trkr trkbr onr onbr vdd 0 clkdrv
XREF   rinp rinn rop ron vcm vb trkgr trkr trkbr onr onbr ib4 vdd 0 dtgm
VROP   rop   vout 0
VRON   ron   vout 0

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* Only o1p is set, and A1's CMFB places o1n. With both outputs set, the
* op-amp's first stage starts up to 0.09 V off its level, and the level
* shift to its output PMOS (50 kohm, 3.6 pF) still moves the sample gain by
* up to 1.7 % at 400 ns.
.ic v(o1p)=0.365 v(o2p)=0.34

* The gate plates have no DC path until the first track cycle. The sampling
* cells start near A1's level, because their previous sample on A1 falls
* only to about a fifth at each track.
.ic v(xstr.gp)=0.17 v(xstr.gn)=0.07 v(xstr.fp)=0.30 v(xstr.fn)=0.30
.ic v(xk1.gp)=0.07  v(xk1.gn)=0.17  v(xk1.fp)=0.30  v(xk1.fn)=0.30
.ic v(xk2.gp)=0.07  v(xk2.gn)=0.17  v(xk2.fp)=0.30  v(xk2.fn)=0.30
.ic v(xref.gp)=0.07 v(xref.gn)=0.17 v(xref.fp)=0.30 v(xref.fn)=0.30
.ic v(xstr2.gp)=0.17 v(xstr2.gn)=0.07 v(xstr2.fp)=0.30 v(xstr2.fn)=0.30
.ic v(xfb.gp)=0.10   v(xfb.gn)=0.14   v(xfb.fp)=0.30   v(xfb.fn)=0.30
.ic v(xin.gp)=0.07   v(xin.gn)=0.17   v(xin.fp)=0.30   v(xin.fn)=0.30

.control
set num_threads=1
save v(o1p) v(o1n) v(trkg1) v(o2p) v(o2n) v(trkgf) i(vfbp) i(vfbn) i(vinop) i(vinon) i(vrop) i(vron) i(vk1p) i(vk1n) i(vk2p) i(vk2n)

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
* The sample is taken where trkg of a sampling cell falls through 0.6 V,
* which opens the gate plate.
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

meas tran sampled7  find va1 when v(trkg1)=0.6 fall=1 td=390n
meas tran sampled8  find va1 when v(trkg1)=0.6 fall=1 td=440n
meas tran sampled10 find va1 when v(trkg1)=0.6 fall=1 td=540n
meas tran sampled11 find va1 when v(trkg1)=0.6 fall=1 td=590n
meas tran sampled13 find va1 when v(trkg1)=0.6 fall=1 td=690n
meas tran sampled14 find va1 when v(trkg1)=0.6 fall=1 td=740n
meas tran sampled16 find va1 when v(trkg1)=0.6 fall=1 td=840n
meas tran sampled17 find va1 when v(trkg1)=0.6 fall=1 td=890n
meas tran sampled19 find va1 when v(trkg1)=0.6 fall=1 td=990n
meas tran sampled20 find va1 when v(trkg1)=0.6 fall=1 td=1040n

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

* The sample right after a window takes a step of 10 to 60 mV. Each
* position keeps its previous held value's share of that step, which is
* read against the node's own level at the sample. Windows of 8 cycles and
* more give steps above 30 mV, and their mean is printed.
meas tran held9  avg held from=480n to=495n
meas tran held11 avg held from=580n to=595n
meas tran held12 avg held from=630n to=645n
meas tran held14 avg held from=730n to=745n
meas tran held15 avg held from=780n to=795n
meas tran held17 avg held from=880n to=895n
meas tran held18 avg held from=930n to=945n
meas tran held20 avg held from=1030n to=1045n
meas tran held21 avg held from=1080n to=1095n
let prev_w8  = 100*(sample_gain*sampled14 - held15)/(sample_gain*sampled14 - held14)
let prev_w12 = 100*(sample_gain*sampled17 - held18)/(sample_gain*sampled17 - held17)
let prev_w15 = 100*(sample_gain*sampled20 - held21)/(sample_gain*sampled20 - held20)
let prev_pct = (prev_w8 + prev_w12 + prev_w15)/3

* --------------------------------------------------------------------------
* A2 before each track cycle, and at the feedback cell's samples
* --------------------------------------------------------------------------
let va2 = v(o2p) - v(o2n)
meas tran level7  avg va2 from=394n to=396.5n
meas tran level9  avg va2 from=494n to=496.5n
meas tran level10 avg va2 from=544n to=546.5n
meas tran level12 avg va2 from=644n to=646.5n
meas tran level13 avg va2 from=694n to=696.5n
meas tran level15 avg va2 from=794n to=796.5n
meas tran level16 avg va2 from=844n to=846.5n
meas tran level18 avg va2 from=944n to=946.5n
meas tran level19 avg va2 from=994n to=996.5n
meas tran level21 avg va2 from=1094n to=1096.5n

meas tran taken8  find va2 when v(trkgf)=0.6 fall=1 td=440n
meas tran taken11 find va2 when v(trkgf)=0.6 fall=1 td=590n
meas tran taken14 find va2 when v(trkgf)=0.6 fall=1 td=740n
meas tran taken17 find va2 when v(trkgf)=0.6 fall=1 td=890n
meas tran taken20 find va2 when v(trkgf)=0.6 fall=1 td=1040n

* feedback cell, held value and previous sample
let held2 = 0.1*(i(vfbp) - i(vfbn))/iref
meas tran fbheld8  avg held2 from=430n to=445n
meas tran fbheld14 avg held2 from=730n to=745n
meas tran fbheld15 avg held2 from=780n to=795n
meas tran fbheld17 avg held2 from=880n to=895n
meas tran fbheld18 avg held2 from=930n to=945n
meas tran fbheld20 avg held2 from=1030n to=1045n
meas tran fbheld21 avg held2 from=1080n to=1095n
let sample_gain2 = fbheld8/level7
let prev2_w8  = 100*(sample_gain2*taken14 - fbheld15)/(sample_gain2*taken14 - fbheld14)
let prev2_w12 = 100*(sample_gain2*taken17 - fbheld18)/(sample_gain2*taken17 - fbheld17)
let prev2_w15 = 100*(sample_gain2*taken20 - fbheld21)/(sample_gain2*taken20 - fbheld20)
let prev2_pct = (prev2_w8 + prev2_w12 + prev2_w15)/3

* input cell, held value and previous sample
let heldin = 0.1*(i(vinop) - i(vinon))/iref
meas tran inheld8  avg heldin from=430n to=445n
meas tran inheld9  avg heldin from=480n to=495n
meas tran inheld14 avg heldin from=730n to=745n
meas tran inheld15 avg heldin from=780n to=795n
meas tran inheld20 avg heldin from=1030n to=1045n
meas tran inheld21 avg heldin from=1080n to=1095n
let gain_in = inheld8/0.1
let previn_w8  = 100*(-gain_in*0.1 - inheld9)/(-gain_in*0.1 - inheld8)
let previn_w14 = 100*(gain_in*0.1 - inheld15)/(gain_in*0.1 - inheld14)
let previn_w20 = 100*(-gain_in*0.1 - inheld21)/(-gain_in*0.1 - inheld20)
let prev_in_pct = (previn_w8 + previn_w14 + previn_w20)/3

let dv2_w2  = (level9 - level7)/vin
let dv2_w4  = (level12 - level10)/vin
let dv2_w8  = (level15 - level13)/vin
let dv2_w12 = (level18 - level16)/vin
let dv2_w15 = (level21 - level19)/vin

* --------------------------------------------------------------------------
* Sample leads
* --------------------------------------------------------------------------
* At the sample right after a window each integrator stands past its
* settled level, because its output jumps when the window current stops.
* The lead is that excess over the window's ramp rate, in ns of ramp, and
* the mean over the five windows is printed.
let lead1_w2  = 1e9*(sampled8 - settled9)*2*3.125e-9/(settled9 - settled7)
let lead1_w4  = 1e9*(sampled11 - settled12)*4*3.125e-9/(settled12 - settled10)
let lead1_w8  = 1e9*(sampled14 - settled15)*8*3.125e-9/(settled15 - settled13)
let lead1_w12 = 1e9*(sampled17 - settled18)*12*3.125e-9/(settled18 - settled16)
let lead1_w15 = 1e9*(sampled20 - settled21)*15*3.125e-9/(settled21 - settled19)
let lead1_ns  = (lead1_w2 + lead1_w4 + lead1_w8 + lead1_w12 + lead1_w15)/5
let lead2_w2  = 1e9*(taken8 - level9)*2*3.125e-9/(level9 - level7)
let lead2_w4  = 1e9*(taken11 - level12)*4*3.125e-9/(level12 - level10)
let lead2_w8  = 1e9*(taken14 - level15)*8*3.125e-9/(level15 - level13)
let lead2_w12 = 1e9*(taken17 - level18)*12*3.125e-9/(level18 - level16)
let lead2_w15 = 1e9*(taken20 - level21)*15*3.125e-9/(level21 - level19)
let lead2_ns  = (lead2_w2 + lead2_w4 + lead2_w8 + lead2_w12 + lead2_w15)/5

print vin_mv
print dv_w2 dv_w4 dv_w8 dv_w12 dv_w15
print dvnext_w2 dvnext_w4 dvnext_w8 dvnext_w12 dvnext_w15
print dv2_w2 dv2_w4 dv2_w8 dv2_w12 dv2_w15
print lead1_w2 lead1_w4 lead1_w8 lead1_w12 lead1_w15 lead1_ns
print lead2_w2 lead2_w4 lead2_w8 lead2_w12 lead2_w15 lead2_ns
print sample_gain prev_w8 prev_w12 prev_w15 prev_pct
print sample_gain2 prev2_w8 prev2_w12 prev2_w15 prev2_pct
print gain_in previn_w8 previn_w14 previn_w20 prev_in_pct
print gm0_ms
.endc
.end
