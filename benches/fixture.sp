* ==========================================================================
* fixture.sp  Supplies, source, load and generator around the filter
* ==========================================================================
* The deck supplies srcp, srcn (source voltages ahead of 25 ohm a side),
* range and the pulsegen_cosim model. The code is the parameter code, set by
* alterparam and reset between runs.

* --------------------------------------------------------------------------
* Supplies and bias current
* --------------------------------------------------------------------------
VDD    vdd   0  {vdd}
VDDD   vddd  0  {vddd}
IBIAS  vdd   ibias 20u

* --------------------------------------------------------------------------
* Clock, reset and code
* --------------------------------------------------------------------------
VCLK   clk   0  PULSE(0 {vddd} 0 50p 50p 1.5125n 3.125n)
VRSTN  rst_n 0  PWL(0 0 10n 0 10.05n {vddd})
.param code=8
VCODE3 code3 0  {vddd*(floor(code/8)-2*floor(code/16))}
VCODE2 code2 0  {vddd*(floor(code/4)-2*floor(code/8))}
VCODE1 code1 0  {vddd*(floor(code/2)-2*floor(code/4))}
VCODE0 code0 0  {vddd*(code-2*floor(code/2))}
XGEN   clk rst_n range code3 code2 code1 code0
+      trk_d on_d trk_f on_f trk_c on_c cm1 cm2 vddd 0 gen

* --------------------------------------------------------------------------
* Source, filter and load
* --------------------------------------------------------------------------
RSP    srcp  vinp  25
RSN    srcn  vinn  25
XDUT   vinp vinn voutp voutn trk_d on_d trk_f on_f trk_c on_c cm1 cm2
+      ibias vdd 0 clatune
CLP    voutp 0  2p
CLN    voutn 0  2p
