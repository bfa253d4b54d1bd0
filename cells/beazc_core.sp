* ---------------------------------------------------------------------------
* beazc_core.sp   converter core: blocks, control buffers, wiring
* ---------------------------------------------------------------------------

.subckt beazc_core VDD VSS VIN VREF VCM VREFL VREFH CLK clk_o s1_top s1_track s1_b3 s1_b2 s1_b1 s1_b0 s1_half cmp1_en amp_hold amp_preset amp_run s2_top s2_track s2_b6 s2_b5 s2_b4 s2_b3 s2_b2 s2_b1 s2_b0 cmp2_en cmp1 cmp2

* Control buffers from the logic
xbuf_s1_top     s1_top     VSS VSS VDD VDD s1_top_b     sky130_fd_sc_hd__buf_2
xbuf_s1_track   s1_track   VSS VSS VDD VDD s1_track_b   sky130_fd_sc_hd__buf_2
xbuf_s1_b3      s1_b3      VSS VSS VDD VDD s1_b3_b      sky130_fd_sc_hd__buf_2
xbuf_s1_b2      s1_b2      VSS VSS VDD VDD s1_b2_b      sky130_fd_sc_hd__buf_2
xbuf_s1_b1      s1_b1      VSS VSS VDD VDD s1_b1_b      sky130_fd_sc_hd__buf_2
xbuf_s1_b0      s1_b0      VSS VSS VDD VDD s1_b0_b      sky130_fd_sc_hd__buf_2
xbuf_s1_half    s1_half    VSS VSS VDD VDD s1_half_b    sky130_fd_sc_hd__buf_2
xbuf_cmp1_en    cmp1_en    VSS VSS VDD VDD cmp1_en_b    sky130_fd_sc_hd__buf_2
xbuf_amp_hold   amp_hold   VSS VSS VDD VDD amp_hold_b   sky130_fd_sc_hd__buf_2
xbuf_amp_preset amp_preset VSS VSS VDD VDD amp_preset_b sky130_fd_sc_hd__buf_2
xbuf_amp_run    amp_run    VSS VSS VDD VDD amp_run_b    sky130_fd_sc_hd__buf_2
xbuf_s2_top     s2_top     VSS VSS VDD VDD s2_top_b     sky130_fd_sc_hd__buf_2
xbuf_s2_track   s2_track   VSS VSS VDD VDD s2_track_b   sky130_fd_sc_hd__buf_2
xbuf_s2_b6      s2_b6      VSS VSS VDD VDD s2_b6_b      sky130_fd_sc_hd__buf_2
xbuf_s2_b5      s2_b5      VSS VSS VDD VDD s2_b5_b      sky130_fd_sc_hd__buf_2
xbuf_s2_b4      s2_b4      VSS VSS VDD VDD s2_b4_b      sky130_fd_sc_hd__buf_2
xbuf_s2_b3      s2_b3      VSS VSS VDD VDD s2_b3_b      sky130_fd_sc_hd__buf_2
xbuf_s2_b2      s2_b2      VSS VSS VDD VDD s2_b2_b      sky130_fd_sc_hd__buf_2
xbuf_s2_b1      s2_b1      VSS VSS VDD VDD s2_b1_b      sky130_fd_sc_hd__buf_2
xbuf_s2_b0      s2_b0      VSS VSS VDD VDD s2_b0_b      sky130_fd_sc_hd__buf_2
xbuf_cmp2_en    cmp2_en    VSS VSS VDD VDD cmp2_en_b    sky130_fd_sc_hd__buf_2
xbuf_clk        CLK        VSS VSS VDD VDD clk_o       sky130_fd_sc_hd__buf_4

* Estimated wiring of the control lines, about 150 um each
cw_s1_top     s1_top_b     VSS 12f
cw_s1_track   s1_track_b   VSS 12f
cw_s1_b3      s1_b3_b      VSS 12f
cw_s1_b2      s1_b2_b      VSS 12f
cw_s1_b1      s1_b1_b      VSS 12f
cw_s1_b0      s1_b0_b      VSS 12f
cw_s1_half    s1_half_b    VSS 12f
cw_cmp1_en    cmp1_en_b    VSS 12f
cw_amp_hold   amp_hold_b   VSS 12f
cw_amp_preset amp_preset_b VSS 12f
cw_amp_run    amp_run_b    VSS 12f
cw_s2_top     s2_top_b     VSS 12f
cw_s2_track   s2_track_b   VSS 12f
cw_s2_b6      s2_b6_b      VSS 12f
cw_s2_b5      s2_b5_b      VSS 12f
cw_s2_b4      s2_b4_b      VSS 12f
cw_s2_b3      s2_b3_b      VSS 12f
cw_s2_b2      s2_b2_b      VSS 12f
cw_s2_b1      s2_b1_b      VSS 12f
cw_s2_b0      s2_b0_b      VSS 12f
cw_cmp2_en    cmp2_en_b    VSS 12f

* References and bias
xrefs     VDD VSS VREF VCM VREFL VREFH vcm_s vrefl_s vpre refs
xresamp   VDD VSS VREFH vout vrefl_s vpre det hold pre run vbn vbp resamp

* Ordering and strobes
xtiming   VDD VSS vbn vbp s1_top_b s1_track_b cmp1_en_b s2_top_b s2_track_b cmp2_en_b
+         amp_hold_b amp_preset_b amp_run_b s1_top_o az_o s1_trk_o s1_en_o stb1
+         s2_top_o s2_trk_o s2_en_o stb2 hold pre run timing

* Stage 1 and residue amplifier
xcaps     vx p8 p4 p2 p1 pd vout VSS caparray
xdac1     VDD VSS VIN VREF VCM vcm_s vx vr1 p8 p4 p2 p1 pd s1_top_o s1_trk_o s1_en_o
+         s1_b3_b s1_b2_b s1_b1_b s1_b0_b s1_half_b sar1_dac
xcmp1     VDD VSS vbp vr1 vx stb1 cmp1_q comparator
xzcd      VDD VSS vx det az_o vbn vbp zcd

* Stage 2
xdac2     VDD VSS vout VREFL VREFH vcm_s top2 vr2 s2_top_o s2_trk_o s2_en_o
+         s2_b6_b s2_b5_b s2_b4_b s2_b3_b s2_b2_b s2_b1_b s2_b0_b sar2_dac
xcmp2     VDD VSS vbp vr2 top2 stb2 cmp2_q comparator

* Decisions to the logic
xout1     cmp1_q VSS VSS VDD VDD cmp1 sky130_fd_sc_hd__buf_2
xout2     cmp2_q VSS VSS VDD VDD cmp2 sky130_fd_sc_hd__buf_2

* Estimated wiring of the analog nets
* vout runs from the amplifier to stage 2 outside the vx footprint, about 200 um.
cw_vout    vout    VSS 15f
cw_vcm_s   vcm_s   VSS 20f
cw_vrefl_s vrefl_s VSS 10f
cw_det     det     VSS 5f
.ends beazc_core
