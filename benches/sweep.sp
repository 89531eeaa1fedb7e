clatune sweep bench
* ==========================================================================
* sweep.sp  Step at one code of one range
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
* Code and range
* --------------------------------------------------------------------------
* Defaults for a run by hand. signoff sets both with --at, and its .param
* lines come last, so they win. Every use stands in braces, because ngspice
* loses a parameter defined twice where it stands bare.
.param code=15
.param lowrange=0

* --------------------------------------------------------------------------
* Step of 200 mV differential in the track cycle that ends at 218.75 ns
* (high range) or 418.75 ns (low range)
* --------------------------------------------------------------------------
.param tstep={216.30n + 200n*lowrange}
VSP   srcp  0  PWL(0 0.3  {tstep} 0.3  {tstep + 50p} 0.4)
VSN   srcn  0  PWL(0 0.3  {tstep} 0.3  {tstep + 50p} 0.2)
VRNG  range 0  {vddd*lowrange}

* --------------------------------------------------------------------------
* Run length
* --------------------------------------------------------------------------
* The run lasts 2 us (high) or 6 us (low) past the sample, or 1.2 periods
* of the nominal cutoff where that is longer. This covers every fit window,
* and low range n = 15 runs 0.4 us past its 6 us window.
.csparam stop_run={218.75n + 200n*lowrange
+                  + max(2u + 4u*lowrange, 1.2*(1 + 7*lowrange)/(code*100k)) + 10n}
.csparam code_run={code}
.csparam lowrange_run={lowrange}

* At a relative tolerance of 2e-3 the n = 8 step at typical fitted 0.05 %
* lower in fc and 0.04 % higher in Q, and took a fifth less CPU time.
.options reltol=2e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
print code_run lowrange_run stop_run
save v(voutp) v(voutn) v(srcp) v(srcn) v(trk)
tran 1n $&stop_run 0 0.5n
let vout = v(voutp) - v(voutn)
let vin = v(srcp) - v(srcn)
let trk = v(trk)
wrdata step.txt vout vin trk
.endc
.end
