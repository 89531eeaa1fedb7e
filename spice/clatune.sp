* ==========================================================================
* clatune.sp  Duty-cycle tuned second-order lowpass, top level
* ==========================================================================
* V1 = (Gm1 vin - Gm4 V2 - Gm3 V1) / (s C1) and V2 = Gm2 V1 / (s C2), so the
* DC gain is Gm1/Gm4 = +1. A subtracting cell has its outputs crossed.

.subckt clatune vinp vinn voutp voutn trk on_d on_f on_c cm1 cm2 ibias vdd vss

* --------------------------------------------------------------------------
* Bias and references
* --------------------------------------------------------------------------
XBIAS ibias ib1 ib2 ib3 ib4 iba1 iba2 vcm vb vdd vss bias

* --------------------------------------------------------------------------
* Integrators
* --------------------------------------------------------------------------
XINT1 vg1p vg1n v1p v1n vcm cm1 cm2 iba1 vdd vss integ cint={cint1}
XINT2 vg2p vg2n voutp voutn vcm cm1 cm2 iba2 vdd vss integ cint={cint2}

* --------------------------------------------------------------------------
* Sampled transconductors
* --------------------------------------------------------------------------
* input Gm1, window F
XG1   vinp vinn vg1p vg1n vcm vb trkg1 trk1 trkb1 on1 onb1 ib1 vdd vss dtgm
XD1   trk   on_f trkg1 trk1 trkb1 on1 onb1 vdd vss clkdrv

* coupling Gm2, window C
XG2   v1p  v1n  vg2p vg2n vcm vb trkg2 trk2 trkb2 on2 onb2 ib2 vdd vss dtgm
XD2   trk   on_c trkg2 trk2 trkb2 on2 onb2 vdd vss clkdrv

* damping Gm3, window D, subtracting
XG3   v1p  v1n  vg1n vg1p vcm vb trkg3 trk3 trkb3 on3 onb3 ib3 vdd vss dtgm
XD3   trk   on_d trkg3 trk3 trkb3 on3 onb3 vdd vss clkdrv

* feedback Gm4, window F, subtracting
XG4   voutp voutn vg1n vg1p vcm vb trkg4 trk4 trkb4 on4 onb4 ib4 vdd vss dtgm
XD4   trk   on_f trkg4 trk4 trkb4 on4 onb4 vdd vss clkdrv

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
CWG1P vg1p vss 60f  ; three cell outputs to A1
CWG1N vg1n vss 60f
CWG2P vg2p vss 30f
CWG2N vg2n vss 30f
CWV1P v1p  vss 80f  ; A1 output to two cell inputs
CWV1N v1n  vss 80f
CWV2P voutp vss 80f ; A2 output to Gm4 and the pins
CWV2N voutn vss 80f

.ends clatune
