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
ACLK   vddd  clk  gen_clock
VRSTN  rst_n 0  PWL(0 0 10n 0 10.05n {vddd})
.param code=8
VCODE3 code3 0  {vddd*(floor(code/8)-2*floor(code/16))}
VCODE2 code2 0  {vddd*(floor(code/4)-2*floor(code/8))}
VCODE1 code1 0  {vddd*(floor(code/2)-2*floor(code/4))}
VCODE0 code0 0  {vddd*(code-2*floor(code/2))}
XGEN   clk rst_n range code3 code2 code1 code0
+      trk on_d on_f on_c cm1 cm2 vddd 0 gen

* --------------------------------------------------------------------------
* Source, filter and load
* --------------------------------------------------------------------------
RSP    srcp  vinp  25
RSN    srcn  vinn  25
XDUT   vinp vinn voutp voutn trk on_d on_f on_c cm1 cm2 ibias vdd 0 clatune
CLP    voutp 0  2p
CLN    voutn 0  2p

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* The gate plates of the cells have no DC path while no cell tracks, so
* they are set at vb and the far plates at vcm, and the integrators start at
* the common mode.
.ic v(xdut.v1p)=0.30 v(xdut.v1n)=0.30 v(voutp)=0.30 v(voutn)=0.30
.ic v(xdut.xg1.gp)=0.12 v(xdut.xg1.gn)=0.12 v(xdut.xg1.fp)=0.30 v(xdut.xg1.fn)=0.30
.ic v(xdut.xg2.gp)=0.12 v(xdut.xg2.gn)=0.12 v(xdut.xg2.fp)=0.30 v(xdut.xg2.fn)=0.30
.ic v(xdut.xg3.gp)=0.12 v(xdut.xg3.gn)=0.12 v(xdut.xg3.fp)=0.30 v(xdut.xg3.fn)=0.30
.ic v(xdut.xg4.gp)=0.12 v(xdut.xg4.gn)=0.12 v(xdut.xg4.fp)=0.30 v(xdut.xg4.fn)=0.30
