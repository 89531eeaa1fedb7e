* ==========================================================================
* bias.sp  Bias mirror tree and V_CM, V_B references
* ==========================================================================
* The bench current flows into ibias. Every ib_* output sinks 10 uA from the
* PMOS diode of its block. V_CM and V_B are a mirrored current times an rppd,
* so they follow the sheet resistance of rppd and not the MOS corners.

.subckt bias ibias ib_g1 ib_g2 ib_g3 ib_g4 ib_a1 ib_a2 vcm vb vdd vss

* --------------------------------------------------------------------------
* NMOS mirror tree
* --------------------------------------------------------------------------
* Every output is one unit of the diode. The diode units are 8 % wider because
* an output at its block's drain voltage carries 8 % more than the diode.
XMN0A ibias ibias vss vss  sg13_lv_nmos w=5.4u l=2u ng=1 as=1.84p ad=1.84p ps=11.5u pd=11.5u ; 20 uA diode, two units
XMN0B ibias ibias vss vss  sg13_lv_nmos w=5.4u l=2u ng=1 as=1.84p ad=1.84p ps=11.5u pd=11.5u
XMN1  ib_g1 ibias vss vss  sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; 10 uA, input cell
XMN2  ib_g2 ibias vss vss  sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; 10 uA, coupling cell
XMN3  ib_g3 ibias vss vss  sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; 10 uA, damping cell
XMN4  ib_g4 ibias vss vss  sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; 10 uA, feedback cell
XMN5  ib_a1 ibias vss vss  sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; 10 uA, op-amp 1
XMN6  ib_a2 ibias vss vss  sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; 10 uA, op-amp 2
XMN7  pref  ibias vss vss  sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; 10 uA, PMOS mirror

* --------------------------------------------------------------------------
* PMOS mirror for the references
* --------------------------------------------------------------------------
XMP0  pref  pref  vdd vdd  sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; 10 uA diode
XMP1  acm   pref  vdd vdd  sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; 10 uA into the V_CM stack
XMP2  abb   pref  vdd vdd  sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u ; 10 uA into the V_B stack

* --------------------------------------------------------------------------
* V_CM = 10 uA x 30 kohm
* --------------------------------------------------------------------------
* The diode above the resistor carries the follower's V_GS at the same
* current density and source voltage, so the follower output lands on I R.
XDC   acm  acm  xcm  vss   sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; gm/ID 15 at 10 uA
XFC   vdd  acm  vcm  vss   sg13_lv_nmos w=45u l=1u ng=9 as=9.3p ad=9.3p ps=53.7u pd=53.7u ; follower, 100 uA
XRC   xcm  vss  vss  rppd  w=1u l=113u  ; 30 kohm, ten times XRFC
XRFC  vcm  vss  vss  rppd  w=1u l=11u   ; one unit, follower bias 100 uA
XCDC  vcm  vss  cap_cmim w=80u l=80u    ; 10 pF, charge of the sampling switches

* --------------------------------------------------------------------------
* V_B = 10 uA x 12 kohm
* --------------------------------------------------------------------------
XDB   abb  abb  xb   vss   sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; gm/ID 15 at 10 uA
XFB   vdd  abb  vb   vss   sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u  ; follower, 40 uA
XRB   xb   vss  vss  rppd  w=1u l=43.2u ; 12 kohm, four times XRFB
XRFB  vb   vss  vss  rppd  w=1u l=9.9u  ; one unit, follower bias 44 uA
XCDB  vb   vss  cap_cmim w=80u l=80u    ; 10 pF, gate-plate charge in track

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
CWCM  vcm  vss  200f  ; reaches every cell and op-amp
CWB   vb   vss  100f  ; reaches every cell

.ends bias
