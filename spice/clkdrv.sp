* ==========================================================================
* clkdrv.sp  Track and steer phase driver for one cell
* ==========================================================================

.subckt clkdrv trk_l on_l trk trkb on onb vdd vss

* --------------------------------------------------------------------------
* Track phases
* --------------------------------------------------------------------------
* trk takes two inversions and trkb three. The trk pre-driver is sized slow
* by one stage delay, and the weak latch at the driver inputs pulls the two
* paths into one crossing.
XT1N  ta   trk_l vss  vss  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; trk pre-driver, slowed by one stage
XT1P  ta   trk_l vdd  vdd  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XT2N  tb   trk_l vss  vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; trkb input stage
XT2P  tb   trk_l vdd  vdd  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XT5N  tc   tb    vss  vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; trkb pre-driver
XT5P  tc   tb    vdd  vdd  sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XTLAN ta   tc    vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; crossing latch, weak
XTLAP ta   tc    vdd  vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTLBN tc   ta    vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTLBP tc   ta    vdd  vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3N  trk  ta    vss  vss  sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u ; 0.25 pF in 120 ps
XT3P  trk  ta    vdd  vdd  sg13_lv_pmos w=48u l=0.13u as=16.3p ad=16.3p ps=96.7u pd=96.7u ; weak kit PMOS, rising edge
XT4N  trkb tc    vss  vss  sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u ; 0.2 pF in 120 ps
XT4P  trkb tc    vdd  vdd  sg13_lv_pmos w=48u l=0.13u as=16.3p ad=16.3p ps=96.7u pd=96.7u

* --------------------------------------------------------------------------
* Steer phases, make before break
* --------------------------------------------------------------------------
* A NAND pair whose outputs are never low together, so on and onb overlap
* by one NAND delay at both edges and the cell output never floats.
XO0N  onl_b on_l  vss  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; input inverter, matches the onb NAND
XO0P  onl_b on_l  vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNAN  on   onl_b nxa  vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; on = NAND(not on_l, onb)
XNBN  nxa  onb   vss  vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNAP  on   onl_b vdd  vdd  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u ; drives 45 fF of switch gates
XNBP  on   onb   vdd  vdd  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNCN  onb  on_l  nxb  vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; onb = NAND(on_l, on)
XNDN  nxb  on    vss  vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNCP  onb  on_l  vdd  vdd  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNDP  onb  on    vdd  vdd  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
CWT   trk  vss  30f  ; route to both sides of the cell
CWTB  trkb vss  30f
CWO   on   vss  15f
CWOB  onb  vss  15f

.ends clkdrv
