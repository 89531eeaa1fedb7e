* ==========================================================================
* dtgm.sp  Duty-cycle sampled transconductor cell
* ==========================================================================
* A positive sampled vinp - vinn drives current out of ioutp and into ioutn
* while on is high. Gm0 is the half-circuit value, so ioutp - ioutn = Gm0 (vinp - vinn).

.subckt dtgm vinp vinn ioutp ioutn vcm vb trkg trk trkb on onb ib vdd vss

* --------------------------------------------------------------------------
* Level-shifting sample
* --------------------------------------------------------------------------
* In track the gate plate sits at vb and the far plate follows the input.
* In hold the far plate goes to vcm, so the gate carries vb - (vin - vcm).
* The gate plate opens first, on trkg, and only then the far plate on trk,
* so the sample is taken on the gate side and the charge of the far-plate
* switches goes to a plate that vcm resets. trkb turns the vcm switches on
* after both have opened.
XSFP  fp   trk  vinp vss   sg13_lv_nmos w=40u l=0.2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u ; 37 ohm at typ, track residual
XSFN  fn   trk  vinn vss   sg13_lv_nmos w=40u l=0.2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u ; matched to XSFP
XSCP  fp   trkb vcm  vss   sg13_lv_nmos w=40u l=0.2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u ; hold plate to vcm
XSCN  fn   trkb vcm  vss   sg13_lv_nmos w=40u l=0.2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u ; matched to XSCP
XCHP  gp   fp   cap_cmim w=73u l=73u                                                          ; C_H 8 pF, kT/C and droop
XCHN  gn   fn   cap_cmim w=73u l=73u                                                          ; matched to XCHP
XSGP  gp   trkg vb   vss   sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; V_GS near 1 V at vb
XSGN  gn   trkg vb   vss   sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; matched to XSGP
* The dummies stay on trkb. The gate plate floats from its opening to the
* next track, so a dummy cancels the injected charge whenever it turns on in
* that time, and trkb rises only after trkg has fallen. A dummy that turned
* on before the opening would draw its channel from vb and cancel nothing.
XSDP  gp   trkb gp   vss   sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; half-size dummy
XSDN  gn   trkb gn   vss   sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; half-size dummy

* --------------------------------------------------------------------------
* Degenerated PMOS pair with split tails
* --------------------------------------------------------------------------
XTP   sp   ib   vdd  vdd   sg13_lv_pmos w=240u l=2u ng=50 as=47p ad=45.6p ps=269u pd=259u ; 250 uA, gm/ID 8, tail noise
XTN   sn   ib   vdd  vdd   sg13_lv_pmos w=240u l=2u ng=50 as=47p ad=45.6p ps=269u pd=259u ; matched to XTP
XPP   dp   gp   sp   sp    sg13_lv_pmos w=240u l=0.7u ng=24 as=48.6p ad=45.6p ps=270u pd=249u ; gm/ID 12, own well, flicker
XPN   dn   gn   sn   sn    sg13_lv_pmos w=240u l=0.7u ng=24 as=48.6p ad=45.6p ps=270u pd=249u ; matched to XPP
XRS   sp   sn   vss  rppd  w=2u l=6.9u                                                           ; R_S 1 kohm, gm R_S near 3

* --------------------------------------------------------------------------
* NMOS loads
* --------------------------------------------------------------------------
XLP   dp   bn   vss  vss   sg13_lv_nmos w=120u l=4u ng=40 as=23.7p ad=22.8p ps=142u pd=135u ; 250 uA, gm/ID 8, long for flicker
XLN   dn   bn   vss  vss   sg13_lv_nmos w=120u l=4u ng=40 as=23.7p ad=22.8p ps=142u pd=135u ; matched to XLP

* --------------------------------------------------------------------------
* Output steering
* --------------------------------------------------------------------------
* Both dump switches meet at vcm, so the signal currents cancel there.
XONP  dp   on   ioutp vss  sg13_lv_nmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.4u pd=33.4u ; 4 mV at 80 uA, dp swing sets HD3 at 1.08 V
XONN  dn   on   ioutn vss  sg13_lv_nmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.4u pd=33.4u ; matched to XONP
XOFP  dp   onb  vcm  vss   sg13_lv_nmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.4u pd=33.4u ; dump to vcm
XOFN  dn   onb  vcm  vss   sg13_lv_nmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.4u pd=33.4u ; dump to vcm

* --------------------------------------------------------------------------
* Bias and replica half-cell
* --------------------------------------------------------------------------
* Mirrors ratio by whole fingers of equal width. The replica runs at a tenth
* of the cell current with its gate at vb, so its tail and pair see the
* cell's own voltages. XRX drops the load's gate-drain voltage so that the
* replica load also sits near vcm, and the loads sink what the tails deliver.
XBD   ib   ib   vdd  vdd   sg13_lv_pmos w=9.6u l=2u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u ; 10 uA from ib, tail finger
XRT   sr   ib   vdd  vdd   sg13_lv_pmos w=24u l=2u ng=5 as=5.28p ad=5.28p ps=31u pd=31u ; replica tail, 25 uA
XRP   bn   vb   sr   sr    sg13_lv_pmos w=24u l=0.7u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u ; replica pair device
XRL   bx   bn   vss  vss   sg13_lv_nmos w=12u l=4u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u ; replica load, four load fingers
XRX   bn   bx   vss  rppd  w=0.5u l=9.5u  ; 5 kohm, replica V_DS near vcm

.ends dtgm
