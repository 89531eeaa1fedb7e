clatune hd3 bench
* ==========================================================================
* hd3.sp  300 mVppd at 500 kHz, high range, n = 15
* ==========================================================================
.include spice/dtgm.sp
.include spice/clkdrv.sp
.include spice/bias.sp
.include spice/opamp.sp
.include spice/integ.sp
.include spice/clatune.sp
.include benches/gen.sp
.include benches/fixture.sp

* The flops of the generator switch 150 ps after the clock edge.
.model pulsegen_cosim d_cosim simulation="$ROOT/build/cosim/pulsegen_cosim.so" delay=150p

* --------------------------------------------------------------------------
* Sine from t = 0, settled by 1 us, one coherent period from 1 to 3 us
* --------------------------------------------------------------------------
VSP   srcp  0  SIN(0.3  0.075 500k)
VSN   srcn  0  SIN(0.3 -0.075 500k)
VRNG  range 0  0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam code=15
reset
save v(voutp) v(voutn) v(srcp) v(srcn)
tran 1n 3.0u 0 0.5n
let vout = v(voutp) - v(voutn)
let vin = v(srcp) - v(srcn)
wrdata hd3.txt vout vin
.endc
.end
