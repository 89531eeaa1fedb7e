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
XT1N  ta   trk_l vss  vss  sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u ; trk pre-driver, slowed by one stage
XT1P  ta   trk_l vdd  vdd  sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XT2N  tb   trk_l vss  vss  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; trkb input stage
XT2P  tb   trk_l vdd  vdd  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XT5N  tc   tb    vss  vss  sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u ; trkb pre-driver
XT5P  tc   tb    vdd  vdd  sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.7u pd=32.7u
XTLAN ta   tc    vss  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; crossing latch, weak
XTLAP ta   tc    vdd  vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTLBN tc   ta    vss  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTLBP tc   ta    vdd  vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT3N  trk  ta    vss  vss  sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.7u pd=40.7u ; 0.3 pF of switch gates in 100 ps
XT3P  trk  ta    vdd  vdd  sg13_lv_pmos w=100u l=0.13u as=34p ad=34p ps=201u pd=201u ; weak kit PMOS, rising edge
XT4N  trkb tc    vss  vss  sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.7u pd=40.7u ; 0.25 pF of switch gates in 85 ps
XT4P  trkb tc    vdd  vdd  sg13_lv_pmos w=100u l=0.13u as=34p ad=34p ps=201u pd=201u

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
