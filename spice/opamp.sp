* ==========================================================================
* opamp.sp  Two-stage Miller op-amp with SC-CMFB
* ==========================================================================
*
* The op-amp is two subcircuits, so that the stability bench can break the
* differential and the common-mode loop between the output stage and all
* that it drives, the CMFB sense included.

* --------------------------------------------------------------------------
* Amplifier
* --------------------------------------------------------------------------
.subckt opamp_amp inp inn outp outn vcm vcmd ib vdd vss

* bias
XMB    ib     ib     vdd    vdd    sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u                 ; gm/ID 13, 10 uA from the bias block
XMT    tail   ib     vdd    vdd    sg13_lv_pmos w=352u l=0.5u ng=44 as=69.28p ad=66.88p ps=385.32u pd=368.72u          ; 44 x XMB, 0.44 mA

* input pair and cascodes
* The cascode gates sit at vss, so the cascodes need no bias. Their body
* effect leaves 0.14 to 0.19 V across the input pair at every corner.
XM1    cp     inp    tail   tail   sg13_lv_pmos w=450u l=0.5u ng=45 as=87p ad=87p ps=477.4u pd=477.4u                  ; gm/ID 17, 0.22 mA, noise
XM2    cn     inn    tail   tail   sg13_lv_pmos w=450u l=0.5u ng=45 as=87p ad=87p ps=477.4u pd=477.4u                  ; gm/ID 17, 0.22 mA, noise
XM3    fp     vss    cp     vdd    sg13_lv_pmos w=80u l=0.3u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u               ; gm/ID 16, body effect sets V_SD of XM1
XM4    fn     vss    cn     vdd    sg13_lv_pmos w=80u l=0.3u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u               ; gm/ID 16, body effect sets V_SD of XM1

* loads
XM5    fp     vbn    vss    vss    sg13_lv_nmos w=39.9u l=4u ng=7 as=8.44p ad=8.44p ps=48.56u pd=48.56u                ; gm/ID 9, 80 uA, long for gain
XM6    fn     vbn    vss    vss    sg13_lv_nmos w=39.9u l=4u ng=7 as=8.44p ad=8.44p ps=48.56u pd=48.56u                ; gm/ID 9, 80 uA, long for gain

* load bias
* The load diode is fed through a replica of the input side, so that its
* mirror sees the same drain voltage as the tail over supply and corner.
XMBP   rtail  ib     vdd    vdd    sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u                 ; 10 uA, as XMB
XMBR   vbn    vcm    rtail  rtail  sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                  ; input device at about 1/22
XMBN   vbn    vbn    vss    vss    sg13_lv_nmos w=5.7u l=4u ng=1 as=1.94p ad=1.94p ps=12.08u pd=12.08u                 ; 1/7 of XM5

* CMFB sinks
* The CMFB current is taken at the cascode sources, so the sinks do not load
* the high-impedance nodes fp and fn.
XMCD   vcmd   vcmd   vss    vss    sg13_lv_nmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u                     ; gm/ID 7, 30 uA, low V_GS keeps XMC1 saturated
XM5C   cp     vcmd   vss    vss    sg13_lv_nmos w=25u l=2u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u                    ; gm/ID 7, 150 uA, low gm for noise
XM6C   cn     vcmd   vss    vss    sg13_lv_nmos w=25u l=2u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u                    ; gm/ID 7, 150 uA, low gm for noise

* output stage
XM7    outp   fp     vss    vss    sg13_lv_nmos w=120u l=0.6u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u            ; gm/ID 15, 0.31 mA, wide for the kick recovery
XM8    outn   fn     vss    vss    sg13_lv_nmos w=120u l=0.6u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u            ; gm/ID 15, 0.31 mA, wide for the kick recovery
XM9    outp   gp     vdd    vdd    sg13_lv_pmos w=248u l=0.5u ng=31 as=48.32p ad=48.32p ps=268.08u pd=268.08u          ; 31 x XMB, 0.31 mA
XM10   outn   gn     vdd    vdd    sg13_lv_pmos w=248u l=0.5u ng=31 as=48.32p ad=48.32p ps=268.08u pd=268.08u          ; 31 x XMB, 0.31 mA

* level shift to the output PMOS
* The PMOS gates take their DC from ib through 50 kOhm. The coupling corner,
* below 1 MHz, lies far under the loop gain crossover.
XCLP   fp     gp     cap_cmim w=49u l=49u                                                                              ; 3.6 pF, 4.6 x the PMOS gate
XCLN   fn     gn     cap_cmim w=49u l=49u                                                                              ; 3.6 pF, 4.6 x the PMOS gate
XRBP   gp     ib     vss    rppd w=0.5u l=96u                                                                          ; 50 kOhm
XRBN   gn     ib     vss    rppd w=0.5u l=96u                                                                          ; 50 kOhm

* Miller compensation
* The zero sits near the crossover of the lightest load, every cell holding.
* A lower zero speeds the recovery from the hold capacitors' kick, but once
* the cells hold it lifts the crossover toward 200 MHz and leaves 21 to 48
* degrees of margin.
XRZP   fp     zp     vss    rppd w=2u l=3u                                                                             ; 0.42 kOhm, zero near 50 MHz
XRZN   fn     zn     vss    rppd w=2u l=3u                                                                             ; 0.42 kOhm, zero near 50 MHz
XCCP   zp     outp   cap_cmim w=81.65u l=81.65u                                                                        ; 10 pF, integrator loop lag 3.6 ns
XCCN   zn     outn   cap_cmim w=81.65u l=81.65u                                                                        ; 10 pF, integrator loop lag 3.6 ns

* estimated wire loads
CWFP   fp     vss    15f
CWFN   fn     vss    15f
CWGP   gp     vss    10f
CWGN   gn     vss    10f
CWOP   outp   vss    30f
CWON   outn   vss    30f

.ends opamp_amp

* --------------------------------------------------------------------------
* Common-mode feedback
* --------------------------------------------------------------------------
.subckt opamp_cmfb outp outn vcm cm1 cm2 vcmd ib vdd vss

* sense and switched capacitors
XCSP   outp   vsense cap_cmim w=18.3u l=18.3u                                                                          ; 0.5 pF
XCSN   outn   vsense cap_cmim w=18.3u l=18.3u                                                                          ; 0.5 pF
XCRP   rtp    rbp    cap_cmim w=12.9u l=12.9u                                                                          ; 0.25 pF
XCRN   rtn    rbn    cap_cmim w=12.9u l=12.9u                                                                          ; 0.25 pF

* reset to vcm in cm1
XS1    rtp    cm1    vcm    vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                  ; small charge injection
XS2    rbp    cm1    vcm    vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                  ; small charge injection
XS3    rtn    cm1    vcm    vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                  ; small charge injection
XS4    rbn    cm1    vcm    vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                  ; small charge injection

* across the sense capacitors in cm2
XS5    rtp    cm2    outp   vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                  ; small charge injection
XS6    rbp    cm2    vsense vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                  ; small charge injection
XS7    rtn    cm2    outn   vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                  ; small charge injection
XS8    rbn    cm2    vsense vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                  ; small charge injection

* error amplifier
XMCT   ctail  ib     vdd    vdd    sg13_lv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u               ; 6 x XMB, 60 uA
XMC1   vcmd   vsense ctail  ctail  sg13_lv_pmos w=35u l=0.5u ng=4 as=9.28p ad=6.65p ps=54.62u pd=36.52u                ; gm/ID 15, 30 uA
XMC2   cdum   vcm    ctail  ctail  sg13_lv_pmos w=35u l=0.5u ng=4 as=9.28p ad=6.65p ps=54.62u pd=36.52u                ; gm/ID 15, 30 uA
XMCE   cdum   cdum   vss    vss    sg13_lv_nmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u                     ; as XMCD, equal drain voltages in the pair

* DC bleeds
* Without a DC path the sense node and the switched plates would float, and
* the operating point would be undetermined. Each bleed is a long NMOS near
* 10 MOhm, gated from a replica whose source sits at vcm, and it joins nodes
* that the switched capacitors drive to the same common mode, so it adds no
* offset.
XMRP   vpr    ib     vdd    vdd    sg13_lv_pmos w=0.2u l=0.5u ng=1 as=0.07p ad=0.07p ps=1.08u pd=1.08u                 ; 0.3 uA
XMR0   vpr    vpr    vcm    vss    sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                  ; replica, weak inversion
XMR1   outp   vpr    vsense vss    sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u                 ; bleed, 8 to 28 MOhm
XMR2   outn   vpr    vsense vss    sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u                 ; bleed, 8 to 28 MOhm
XMR3   rtp    vpr    outp   vss    sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u                 ; bleed, 8 to 28 MOhm
XMR4   rbp    vpr    vsense vss    sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u                 ; bleed, 8 to 28 MOhm
XMR5   rtn    vpr    outn   vss    sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u                 ; bleed, 8 to 28 MOhm
XMR6   rbn    vpr    vsense vss    sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u                 ; bleed, 8 to 28 MOhm

.ends opamp_cmfb

* --------------------------------------------------------------------------
* Op-amp
* --------------------------------------------------------------------------
.subckt opamp inp inn outp outn vcm cm1 cm2 ib vdd vss
XAMP   inp inn outp outn vcm vcmd ib vdd vss opamp_amp
XCMFB  outp outn vcm cm1 cm2 vcmd ib vdd vss opamp_cmfb
.ends opamp
