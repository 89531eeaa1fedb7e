* ==========================================================================
* clkdrv.sp  Track and steer phase driver for one cell
* ==========================================================================

.subckt clkdrv trk_l on_l trkg trk trkb on onb vdd vss

* --------------------------------------------------------------------------
* Track phases, non-overlapping
* --------------------------------------------------------------------------
* Each phase moves only after the one before it, sensed on the phase itself.
* At the sample trkg falls, then trk, then trkb rises. At the start of track
* trkb falls, then trk and trkg rise together from one pre-driver. trk has
* split gates, so that it follows trkg through a single NOR.

* trkb sense
XS1N  nb   trkb  vss  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trips high, starts the track early
XS1P  nb   trkb  vdd  vdd  sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* trkg, and the pull-up of trk
XGAN  gpre nb    gx   vss  sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.7u pd=48.7u ; 138 um of driver gates
XGBN  gx   trk_l vss  vss  sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.7u pd=32.7u ; on before nb arrives
XGAP  gpre trk_l vdd  vdd  sg13_lv_pmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.7u pd=28.7u ; bounded by the load on trk_l
XGBP  gpre nb    vdd  vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switches after trk_l only
XG3N  trkg gpre  vss  vss  sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; 0.1 pF of switch and NOR gates
XG3P  trkg gpre  vdd  vdd  sg13_lv_pmos w=48u l=0.13u as=16.3p ad=16.3p ps=96.7u pd=96.7u ; weak kit PMOS, rising edge
XT3P  trk  gpre  vdd  vdd  sg13_lv_pmos w=80u l=0.13u as=27.2p ad=27.2p ps=161u pd=161u ; 0.2 pF of far-plate switch gates

* pull-down of trk, once trk_l and trkg are low
XDAP  dn   trkg  dy   vdd  sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.7u pd=48.7u ; 64 um of gates, in series
XDBP  dy   trk_l vdd  vdd  sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XDAN  dn   trk_l vss  vss  sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u ; releases trk before gpre falls
XDBN  dn   trkg  vss  vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switches after trk_l only
XT3N  trk  dn    vss  vss  sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.7u pd=40.7u ; 55 ps falling edge

* trkb, once trk is low
XS2N  ns   trk   vss  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trips high, shortens the hold start
XS2P  ns   trk   vdd  vdd  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XBAN  bpre ns    bx   vss  sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.7u pd=40.7u ; 120 um of driver gate
XBBN  bx   dn    vss  vss  sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XBAP  bpre dn    vdd  vdd  sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.7u pd=48.7u ; turns trkb off at the start of track
XBBP  bpre ns    vdd  vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switches after dn only
XT4N  trkb bpre  vss  vss  sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.7u pd=40.7u ; 0.25 pF of switch gates in 85 ps
XT4P  trkb bpre  vdd  vdd  sg13_lv_pmos w=100u l=0.13u as=34p ad=34p ps=201u pd=201u

* --------------------------------------------------------------------------
* Steer phases, make before break
* --------------------------------------------------------------------------
* A NAND pair whose outputs are never low together, so on and onb overlap
* by one NAND delay at both edges and the cell output never floats. The
* delay line holds the rise of on back to the fall of trk, which now comes
* four stages after trk_l. Its stages alternate in size, so that both edges
* see the same delay.

* delay line
XD1N  od1  on_l  vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 233 ps at typical
XD1P  od1  on_l  vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XD2N  od2  od1   vss  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2P  od2  od1   vdd  vdd  sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XD3N  od3  od2   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD3P  od3  od2   vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XD4N  od4  od3   vss  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD4P  od4  od3   vdd  vdd  sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XD5N  od5  od4   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD5P  od5  od4   vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XD6N  ond  od5   vss  vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 35 um of NAND pair inputs, on rises after trk falls
XD6P  ond  od5   vdd  vdd  sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u

* NAND pair
XO0N  onl_b ond   vss  vss  sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; input inverter, matches the onb NAND
XO0P  onl_b ond   vdd  vdd  sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
XNAN  on   onl_b nxa  vss  sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; on = NAND(not ond, onb)
XNBN  nxa  onb   vss  vss  sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XNAP  on   onl_b vdd  vdd  sg13_lv_pmos w=18u l=0.13u as=6.12p ad=6.12p ps=36.68u pd=36.68u ; drives 0.14 pF of switch gates
XNBP  on   onb   vdd  vdd  sg13_lv_pmos w=18u l=0.13u as=6.12p ad=6.12p ps=36.68u pd=36.68u
XNCN  onb  ond   nxb  vss  sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; onb = NAND(ond, on)
XNDN  nxb  on    vss  vss  sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XNCP  onb  ond   vdd  vdd  sg13_lv_pmos w=18u l=0.13u as=6.12p ad=6.12p ps=36.68u pd=36.68u
XNDP  onb  on    vdd  vdd  sg13_lv_pmos w=18u l=0.13u as=6.12p ad=6.12p ps=36.68u pd=36.68u

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
CWTG  trkg vss  30f  ; route to both sides of the cell
CWT   trk  vss  30f
CWTB  trkb vss  30f
CWO   on   vss  15f
CWOB  onb  vss  15f

.ends clkdrv
