clatune range bench
* ==========================================================================
* range.sp  Steps at code 15 in the low and the high range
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
* Step of 200 mV differential in the track cycle that ends at 418.75 ns,
* the end of the first low-range frame and of the eighth high-range frame
* --------------------------------------------------------------------------
.param lowrange=1
VSP   srcp  0  PWL(0 0.3  416.30n 0.3  416.35n 0.4)
VSN   srcn  0  PWL(0 0.3  416.30n 0.3  416.35n 0.2)
VRNG  range 0  {vddd*lowrange}

* At a relative tolerance of 2e-3 the n = 8 step at typical fitted 0.05 %
* lower in fc and 0.04 % higher in Q, and took a fifth less CPU time.
.options reltol=2e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* low range, n = 15
alterparam code=15
alterparam lowrange=1
reset
save v(voutp) v(voutn) v(srcp) v(srcn) v(trk)
tran 1n 6.42u 0 0.5n
let vout = v(voutp) - v(voutn)
let vin = v(srcp) - v(srcn)
let trk = v(trk)
wrdata step_low15.txt vout vin trk

* high range, n = 15
alterparam code=15
alterparam lowrange=0
reset
save v(voutp) v(voutn) v(srcp) v(srcn) v(trk)
tran 1n 2.42u 0 0.5n
let vout = v(voutp) - v(voutn)
let vin = v(srcp) - v(srcn)
let trk = v(trk)
wrdata step_high15.txt vout vin trk
.endc
.end
