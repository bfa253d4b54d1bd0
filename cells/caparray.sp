* ---------------------------------------------------------------------------
* caparray.sp   stage-1 array C1 and feedback capacitor C2
* ---------------------------------------------------------------------------
* Unit 62.5 fF: 5.44 um square cap_mim_m3_1 (2 fF/um2 on the drawn size + 0.15 um).
* Top plates (first terminal) all on vx, so the bottom-plate parasitic stays on the
* driven side.

.subckt caparray vx b8 b4 b2 b1 bd vout VSS

* C1 MSB group, 8 units
xc8a vx b8 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc8b vx b8 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc8c vx b8 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc8d vx b8 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc8e vx b8 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc8f vx b8 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc8g vx b8 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc8h vx b8 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* C1 group of 4
xc4a vx b4 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc4b vx b4 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc4c vx b4 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc4d vx b4 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* C1 groups of 2 and 1, dummy unit
xc2a vx b2 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2b vx b2 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc1a vx b1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcda vx bd sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* C2, 2 units
xcfa vx vout sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcfb vx vout sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* The drawn array (layout/caparray.tcl) adds a ring of dummy units with
* both plates on VSS, which LVS drops, and its wiring comes from extraction.
.ends caparray
