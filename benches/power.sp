clatune power bench
* ==========================================================================
* power.sp  Supply ramp from zero, high range, n = 15, input at V_CM
* ==========================================================================
.include spice/dtgm.sp
.include spice/clkdrv.sp
.include spice/bias.sp
.include spice/opamp.sp
.include spice/integ.sp
.include spice/clatune.sp
.include benches/gen.sp

* The flops of the generator switch 150 ps after the clock edge.
.model pulsegen_cosim d_cosim simulation="$ROOT/build/cosim/pulsegen_cosim.so" delay=150p

* --------------------------------------------------------------------------
* Analog supply from zero in 100 ns, generator on its own supply. The
* references and the integrators' common modes settle within about 2 us, so
* the current is averaged over the last 0.5 us.
* --------------------------------------------------------------------------
VDD    vdd   0  PWL(0 0 100n {vdd})
VDDD   vddd  0  {vddd}
IBIAS  vdd   ibias PWL(0 0 100n 20u)

ACLK   vddd  clk  gen_clock
VRSTN  rst_n 0  PWL(0 0 10n 0 10.05n {vddd})
VRNG   range 0  0
VCODE3 code3 0  {vddd}
VCODE2 code2 0  {vddd}
VCODE1 code1 0  {vddd}
VCODE0 code0 0  {vddd}
XGEN   clk rst_n range code3 code2 code1 code0
+      trk on_d on_f on_c cm1 cm2 vddd 0 gen

VSP    srcp  0  0.3
VSN    srcn  0  0.3
RSP    srcp  vinp  25
RSN    srcn  vinn  25
XDUT   vinp vinn voutp voutn trk on_d on_f on_c cm1 cm2 ibias vdd 0 clatune
CLP    voutp 0  2p
CLN    voutn 0  2p

.control
set num_threads=1
save v(vdd) i(vdd) v(voutp) v(voutn) v(xdut.vcm) v(xdut.vb) v(xdut.vg1p) v(xdut.vg1n) v(xdut.vg2p) v(xdut.vg2n)
tran 1n 3u 0 0.5n
let idd = -i(vdd)
let ocm = (v(voutp) + v(voutn))/2
let odiff = v(voutp) - v(voutn)
meas tran idd_avg avg idd from=2.5u to=3u
meas tran vdd_end find v(vdd) at=3u
meas tran vcm_v avg v(xdut.vcm) from=2.5u to=3u
meas tran vb_v avg v(xdut.vb) from=2.5u to=3u
meas tran vcm_1u avg v(xdut.vcm) from=0.9u to=1.0u
meas tran vcm_2u avg v(xdut.vcm) from=1.9u to=2.0u
meas tran ocm_v avg ocm from=2.5u to=3u
meas tran odiff_v avg odiff from=2.5u to=3u
let vg1cm = (v(xdut.vg1p) + v(xdut.vg1n))/2
let vg2cm = (v(xdut.vg2p) + v(xdut.vg2n))/2
meas tran vg1_v avg vg1cm from=2.5u to=3u
meas tran vg2_v avg vg2cm from=2.5u to=3u
let p_mw = 1e3 * vdd_end * idd_avg
let idd_ma = 1e3 * idd_avg
let vcm_mv = 1e3 * vcm_v
let vcm_1us_mv = 1e3 * vcm_1u
let vcm_2us_mv = 1e3 * vcm_2u
let vb_mv = 1e3 * vb_v
let out_cm_mv = 1e3 * ocm_v
let out_offset_mv = 1e3 * odiff_v
let vg1_cm_mv = 1e3 * vg1_v
let vg2_cm_mv = 1e3 * vg2_v
print p_mw idd_ma vcm_mv vcm_1us_mv vcm_2us_mv vb_mv out_cm_mv out_offset_mv vg1_cm_mv vg2_cm_mv
.endc
.end
