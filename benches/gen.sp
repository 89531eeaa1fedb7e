* ==========================================================================
* gen.sp  Pulse generator fixture for the analog benches
* ==========================================================================
*
* The deck defines the d_cosim model at top level, with its delay:
*   .model pulsegen_cosim d_cosim simulation="$ROOT/build/cosim/pulsegen_cosim.so" delay=150p
* and the global parameter vddd. The clock clk is a digital node, driven from
* the deck by gen_clock below. Other inputs switch at vddd/2 and every output
* leaves through a kit buffer on vddd.

.subckt gen clk rst_n range code3 code2 code1 code0
+ trk on_d on_f on_c cm1 cm2 vddd vss

* --------------------------------------------------------------------------
* Input thresholds
* --------------------------------------------------------------------------

Ain [%vd(rst_n vss) %vd(range vss)
+    %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)]
+   [bit_rst_n bit_range bit_code3 bit_code2 bit_code1 bit_code0]
+   gen_sense

.model gen_sense adc_bridge (in_low={vddd/2} in_high={vddd/2}
+                            rise_delay=1e-12 fall_delay=1e-12)

* --------------------------------------------------------------------------
* Generator RTL in Verilator
* --------------------------------------------------------------------------

* Element 0 of each vector is the wrapper's most significant bit.
Acore [clk bit_rst_n bit_range bit_code3 bit_code2 bit_code1 bit_code0]
+     [bit_trk bit_on_d bit_on_f bit_on_c bit_cm1 bit_cm2]
+     pulsegen_cosim

* --------------------------------------------------------------------------
* Flop outputs with 100 ps edges
* --------------------------------------------------------------------------

Aout [bit_trk bit_on_d bit_on_f bit_on_c bit_cm1 bit_cm2]
+    [%vd(pre_trk vss) %vd(pre_on_d vss) %vd(pre_on_f vss) %vd(pre_on_c vss)
+     %vd(pre_cm1 vss) %vd(pre_cm2 vss)]
+    gen_drive

.model gen_drive dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2}
+                            t_rise=100e-12 t_fall=100e-12)

* --------------------------------------------------------------------------
* Output buffers
* --------------------------------------------------------------------------

Xb1 trk   pre_trk   vddd vss sg13g2_buf_4  ; four clkdrv inputs
Xb2 on_d  pre_on_d  vddd vss sg13g2_buf_1  ; one clkdrv input
Xb3 on_f  pre_on_f  vddd vss sg13g2_buf_2  ; two clkdrv inputs
Xb4 on_c  pre_on_c  vddd vss sg13g2_buf_1  ; one clkdrv input
Xb5 cm1   pre_cm1   vddd vss sg13g2_buf_1  ; two CMFB switch sets
Xb6 cm2   pre_cm2   vddd vss sg13g2_buf_1  ; two CMFB switch sets

.ends gen

* --------------------------------------------------------------------------
* Bench clock
* --------------------------------------------------------------------------

* 320 MHz on a digital node, so its edges set no analog breakpoints. The
* rising edges fall 25 ps into each cycle, where a 50 ps analog edge would
* cross vddd/2. The control input only needs a steady node.
*
* Every transient caps its step at 0.5 ns (tran 1n STOP 0 0.5n), because
* longer steps move the generator's edges.
.model gen_clock d_osc (cntl_array=[0 2] freq_array=[320e6 320e6]
+                       duty_cycle=0.5 init_phase=177.12)
