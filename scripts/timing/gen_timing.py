# ---------------------------------------------------------------------------
# gen_timing.py   delay elements of cells/timing.sp
# ---------------------------------------------------------------------------
def mos(name, d, g, s, b, typ, w, l):
    a = 0.29 * w
    p = 2 * (w + 0.29)
    return f"x{name:<8} {d:<8} {g:<8} {s:<8} {b:<4} sky130_fd_pr__{typ} w={w:g} l={l:g} ad={a:.3g} as={a:.3g} pd={p:.3g} ps={p:.3g}"

def cap(name, top, w):
    return f"x{name:<8} {top:<8} VSS      sky130_fd_pr__cap_mim_m3_1 w={w:g} l={w:g}"

def inv(name, a, y):
    return f"x{name:<8} {a:<8} VSS VSS VDD VDD {y:<10} sky130_fd_sc_hd__inv_1"

def rise(n, i, o, w):
    return [mos(n+"r", n+"x", i, "VDD", "VDD", "pfet_01v8", 1, 0.15),
            mos(n+"s", n+"x", i, n+"m", "VSS", "nfet_01v8", 1, 0.15),
            mos(n+"m", n+"m", "vbn", "VSS", "VSS", "nfet_01v8", 2, 2),
            cap(n+"c", n+"x", w),
            inv(n+"i", n+"x", o)]

def fall(n, i, o, w):
    return [mos(n+"r", n+"x", i, "VSS", "VSS", "nfet_01v8", 1, 0.15),
            mos(n+"s", n+"x", i, n+"m", "VDD", "pfet_01v8", 1, 0.15),
            mos(n+"m", n+"m", "vbp", "VDD", "VDD", "pfet_01v8", 4, 2),
            cap(n+"c", n+"x", w),
            inv(n+"i", n+"x", o)]

def both(n, i, o, w):
    return [mos(n+"ps", n+"p", "vbp", "VDD", "VDD", "pfet_01v8", 4, 2),
            mos(n+"pw", n+"x", i, n+"p", "VDD", "pfet_01v8", 1, 0.15),
            mos(n+"nw", n+"x", i, n+"n", "VSS", "nfet_01v8", 1, 0.15),
            mos(n+"ns", n+"n", "vbn", "VSS", "VSS", "nfet_01v8", 2, 2),
            cap(n+"c", n+"x", w),
            inv(n+"i", n+"x", o)]

import sys
kind, n, i, o, w = sys.argv[1:6]
print("\n".join({"rise": rise, "fall": fall, "both": both}[kind](n, i, o, float(w))))
