clatune step at n = 8
* ==========================================================================
* step8.sp  High-range step at code 8 for the model comparison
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
* Step of 200 mV differential in the track cycle that ends at 218.75 ns
* --------------------------------------------------------------------------
VSP   srcp  0  PWL(0 0.3  216.30n 0.3  216.35n 0.4)
VSN   srcn  0  PWL(0 0.3  216.30n 0.3  216.35n 0.2)
VRNG  range 0  0

* At a relative tolerance of 2e-3 the n = 8 step at typical fitted 0.05 %
* lower in fc and 0.04 % higher in Q, and took a fifth less CPU time.
.options reltol=2e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam code=8
reset
save v(voutp) v(voutn) v(srcp) v(srcn) v(trk)
tran 1n 2.22u 0 0.5n
let vout = v(voutp) - v(voutn)
let vin = v(srcp) - v(srcn)
let trk = v(trk)
wrdata step_n8.txt vout vin trk
.endc
.end
