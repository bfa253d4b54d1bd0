#!/bin/sh
# ---------------------------------------------------------------------------
# mk_timing.sh   writes cells/timing.sp from its delay elements
# ---------------------------------------------------------------------------
# Usage: sh scripts/timing/mk_timing.sh > cells/timing.sp
# Widths of the delay capacitors come from the environment.
DNR=${DNR:-2.1}; DNF=${DNF:-2.56}; DNB=${DNB:-2.3}; DR=${DR:-3.0}; DS=${DS:-4.7}; DW=${DW:-3.36}
here=$(dirname "$0")
g() { python3 "$here/gen_timing.py" "$@"; }
cat <<HDR
* ---------------------------------------------------------------------------
* timing.sp   ordered switch controls and comparator strobes
* ---------------------------------------------------------------------------
* Written by scripts/timing/mk_timing.sh; edit that script, not this file.
* Every delay discharges (or charges) a MIM capacitor with a 5 uA mirror of
* the bias (w=2 l=2 NMOS, w=4 l=2 PMOS) and ends where a kit inverter
* crosses, so it scales as C VDD / 2I. The switch devices are minimum size
* to keep their charge sharing with the capacitor small, and the opposite
* level resets the node through a minimum device within 0.2 ns.
* Output-to-output delays with an ideal 5 uA bias, in ns:
*
*                       tt     ss_cold  ss_hot  ff_hot
*   Dn, s2_trk_o        1.54   2.15     1.85    1.25
*   Dn, az_o            1.88   2.64     2.26    1.53
*   Dn, amp_pre_o       1.90   2.67     2.10    1.58
*   Dr, s1_top_o        3.89   5.40     4.36    3.20
*   strobe delay min    9.89   13.18    10.88   8.19
*   strobe delay max    10.64  14.08    11.82   8.99
*
* The spread is 1.7 to 1 from ff_hot to ss_cold, mostly the MIM corners
* (+16 % and -15 % on these sizes) and the temperature of the kit gates.
* A bias that falls at ss (res_high_po high) widens it further.

.subckt timing VDD VSS vbn vbp s1_top s1_track cmp1_en s2_top s2_track cmp2_en
+ amp_hold amp_preset amp_run s1_top_o az_o s1_trk_o s1_en_o stb1 s2_top_o
+ s2_trk_o s2_en_o stb2 amp_hold_o amp_pre_o amp_run_o

* ---------------------------------------------------------------------------
* Stage 2 sampling
* ---------------------------------------------------------------------------
xs2topb  s2_top   VSS VSS VDD VDD s2_top_o   sky130_fd_sc_hd__buf_2

* Tracking switches follow s2_track by Dn both ways
HDR
g both t2 s2_track t2d $DNB
cat <<HDR
xt2b     t2d      VSS VSS VDD VDD s2_trk_o   sky130_fd_sc_hd__buf_2

* DAC enable only while s2_track and s2_trk_o are both low. The NOR reads
* the buffered switch signal, so its own delay is the non-overlap.
xs2enn   s2_track s2_trk_o VSS VSS VDD VDD s2enb sky130_fd_sc_hd__nor2_1
xs2enb   s2enb    VSS VSS VDD VDD s2_en_o    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Stage 1 sampling and auto-zero
* ---------------------------------------------------------------------------
* Top plate closes Dr after s1_top rises and opens at once
HDR
g rise t1 s1_top t1d $DR
cat <<HDR
xt1b     t1d      VSS VSS VDD VDD s1_top_o   sky130_fd_sc_hd__buf_2

* Auto-zero closes with the top plate and opens Dn after it
HDR
g fall az t1d azd $DNF
cat <<HDR
xazb     azd      VSS VSS VDD VDD az_o       sky130_fd_sc_hd__buf_2

* Input gates close Dr after s1_track rises and open Dn after auto-zero
HDR
g rise k1 s1_track k1d $DR
g fall k2 azd k2d $DNF
cat <<HDR
xk1or    k1d k2d  VSS VSS VDD VDD k1any      sky130_fd_sc_hd__or2_1
xk1b     k1any    VSS VSS VDD VDD s1_trk_o   sky130_fd_sc_hd__buf_2

xs1enn   s1_track s1_trk_o VSS VSS VDD VDD s1enb sky130_fd_sc_hd__nor2_1
xs1enb   s1enb    VSS VSS VDD VDD s1_en_o    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Residue amplifier
* ---------------------------------------------------------------------------
HDR
g rise ah amp_hold ahd $DR
g rise ap amp_preset apd $DNR
g rise ar amp_run ard $DNR
cat <<HDR
xahb     ahd      VSS VSS VDD VDD amp_hold_o sky130_fd_sc_hd__buf_2
xapb     apd      VSS VSS VDD VDD amp_pre_o  sky130_fd_sc_hd__buf_2
xarb     ard      VSS VSS VDD VDD amp_run_o  sky130_fd_sc_hd__buf_2
HDR
for s in 1 2; do
cat <<HDR

* ---------------------------------------------------------------------------
* Strobe $s
* ---------------------------------------------------------------------------
* One pulse after each edge of the request. Rising and falling edges have
* their own delay pair, each reset at once by the opposite level, so no
* delay starts from a partly charged node.
xq${s}and   cmp${s}_en s${s}_en_o VSS VSS VDD VDD q${s} sky130_fd_sc_hd__and2_1
xq${s}inv   q${s}       VSS VSS VDD VDD q${s}n      sky130_fd_sc_hd__inv_1

* Strobe delays
HDR
g rise q${s}r q${s} q${s}rd $DS
g rise q${s}f q${s}n q${s}fd $DS
cat <<HDR

* Strobe widths
HDR
g rise w${s}r q${s}rd w${s}rd $DW
g rise w${s}f q${s}fd w${s}fd $DW
cat <<HDR

xp${s}r     w${s}rd q${s}rd VSS VSS VDD VDD p${s}r  sky130_fd_sc_hd__and2b_1
xp${s}f     w${s}fd q${s}fd VSS VSS VDD VDD p${s}f  sky130_fd_sc_hd__and2b_1
xp${s}or    p${s}r p${s}f   VSS VSS VDD VDD p${s}   sky130_fd_sc_hd__or2_1
xp${s}b     p${s}        VSS VSS VDD VDD stb${s} sky130_fd_sc_hd__buf_2
HDR
done
cat <<HDR

* Estimated wiring
cws2en   s2_en_o  VSS 10f
cws1en   s1_en_o  VSS 10f
cwstb1   stb1     VSS 10f
cwstb2   stb2     VSS 10f
.ends timing
HDR
