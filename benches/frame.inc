* ---------------------------------------------------------------------------
* frame.inc   core with its logic in d_cosim for converter benches
* ---------------------------------------------------------------------------
* The including bench supplies vdda (VDD behind 1 ohm) and the stage-1 bit
* lines s1_b3..s1_b0.

* ---------------------------------------------------------------------------
* Tolerances and forcing periods
* ---------------------------------------------------------------------------
* The converter bench reads codes, whose LSB is 7.8 mV at vout. With these
* settings every code of convert at tt matched the run at reltol 3e-4 with
* the amplifier benches' periods, and vout moved by 0.73 mV at most, at
* less than half the time. step-check halves the four periods.
.options reltol=1e-3 chgtol=1e-13 klu
.param approach_period = 1.236n
.param step_period     = 1.236n
.param sample_period   = 0.618n

.include $ROOT/benches/core.inc

* Logic in d_cosim, reset released at 40 ns, so frame 0 starts at the 60 ns edge
vrst rst_src 0 pwl(0 0 40n 0 41n {vdd})
aadc [clk_o rst_src cmp1 cmp2] [clk_d rst_d cmp1_d cmp2_d] bridge_in
alogic [clk_d rst_d cmp1_d cmp2_d]
+ [s1_top_d s1_track_d s1_b3_d s1_b2_d s1_b1_d s1_b0_d s1_half_d cmp1_en_d
+  amp_hold_d amp_preset_d amp_run_d s2_top_d s2_track_d
+  s2_b6_d s2_b5_d s2_b4_d s2_b3_d s2_b2_d s2_b1_d s2_b0_d cmp2_en_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d] logic
.model logic d_cosim simulation="$ROOT/build/rtl/beazc_cosim.so"

* Bridges: 0.3 ns for the logic's clock-to-output, 0.3 ns edges
adac_ctl [s1_top_d s1_track_d s1_half_d cmp1_en_d amp_hold_d amp_preset_d amp_run_d
+  s2_top_d s2_track_d s2_b6_d s2_b5_d s2_b4_d s2_b3_d s2_b2_d s2_b1_d s2_b0_d cmp2_en_d]
+ [s1_top s1_track s1_half cmp1_en amp_hold amp_preset amp_run
+  s2_top s2_track s2_b6 s2_b5 s2_b4 s2_b3 s2_b2 s2_b1 s2_b0 cmp2_en] bridge_out
adac_code [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d]
+ [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid] bridge_out
.model bridge_in  adc_bridge in_low=0.9 in_high=0.9 rise_delay=0.3n fall_delay=0.3n
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0.9 input_load=1e-15
+ t_rise=0.3n t_fall=0.3n

* Output code as one voltage, for measures only
bcode code 0 v = 512*(v(dout9)>0.9) + 256*(v(dout8)>0.9) + 128*(v(dout7)>0.9) + 64*(v(dout6)>0.9)
+ + 32*(v(dout5)>0.9) + 16*(v(dout4)>0.9) + 8*(v(dout3)>0.9) + 4*(v(dout2)>0.9)
+ + 2*(v(dout1)>0.9) + (v(dout0)>0.9)
