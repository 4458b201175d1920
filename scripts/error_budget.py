"""PYRAC error budget: writes doc/error-budget.md from the kit's model files and the sizing tables.

    python -m pyrac.tables                      # first: build/tables/ (ngspice sweeps)
    python scripts/error_budget.py [--tables build/tables] [--out doc/error-budget.md]

Budget of PYRAC architecture, "Error budget", in both forms:
  per trip point   3 RSS(offset, ladder, noise) + residual kickback                      <= LSB/2
  per DNL          3 sqrt(2) RSS + LSB/8 + residual + systematic kick (neighbour step)     <= LSB/2
Mismatch coefficients, sheet and area values and corner factors are parsed from the kit's files under
$PDK_ROOT/ihp-sg13g2; resistances, capacitances, thresholds, gm/ID and the inversion capacitance come from
the tables. Comparator offset, noise and gate charge wait for the comparator's own benches: until then
they are the architecture's allocations, and the document says so.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from pyrac.tables import read_csv  # noqa: E402

# ---- the converter (PYRAC specification, Conditions; PYRAC architecture, Timing)
REFP, REFN, N_SEG = 1.05, 0.55, 16
LSB = (REFP - REFN) / N_SEG * 1e3          # mV
LIMIT = LSB / 2                             # mV, per trip point and per DNL (0.5 LSB)
GRID = LSB / 8                              # mV, ramp grid term of a DNL (DR10)
T_CLK, T_EVAL = 1000.0, 100.0               # ns: period and evaluate (clock high) time
RSRC = 1e3                                  # ohm, the bench's reference and input source resistance

# ---- allocations of PYRAC architecture, "Error budget" (not yet measured)
A_OFFSET = 2.2          # mV, comparator offset sigma, architecture's allocation
A_PAIR = 1.7            # mV, the input pair's share of it
A_REST = math.sqrt(A_OFFSET ** 2 - A_PAIR ** 2)   # mV: latch, PMOS, current factor
A_NOISE = 0.6           # mV rms, .noise estimate still to come
A_BOW = 3.0             # mV, systematic kick at the decision (INL bow)
A_Q = 100.0             # fC, gate charge of a top-tap pair, Q/Ctap = 50 mV at 2 pF ...
A_Q_WL = 10.5           # um2 ... for this pair area; scaled with W L below
# the systematic kick enters a DNL only through its step between neighbouring trip points; a bow
# of A_BOW, taken out by the endpoint line, steps by at most 4 A_BOW / 14 (parabola): 0.86 mV
A_KICK_STEP = 1.0       # mV, allocation of that step

# ---- design choices checked here
R_SEG = 4000.0          # ohm, ladder segment at tt
W_SEG = 3.0             # um, rhigh width
C_TAP = 2.0             # pF, Ctap = Cvin (DR2)
PAIR_L = 2.0            # um, input-pair length (reasons in the document)
VS_EST = 0.15           # V, the pair's source during the decision (estimate; 0.1 to 0.2 V)
WL_STEP = 0.5           # um2, grid of the pair-area search
TAP1 = REFN + LSB * 1e-3
TAP15 = REFN + 15 * LSB * 1e-3


def kit_dir():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (root / "libs.tech" / "ngspice" / "models").is_dir():
        raise SystemExit(f"error_budget: kit not found under {root} (set PDK_ROOT)")
    return root


def need(cond, what):
    if not cond:
        raise SystemExit(f"error_budget: {what}")


def lib_section(text, name):
    m = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    need(m, f"section {name} not found")
    return m.group(1)


def param(text, name):
    m = re.search(rf"\b{name}\s*=\s*'?([-+0-9.eE*]+)'?", text)
    need(m, f"parameter {name} not found")
    expr = m.group(1)
    need(re.fullmatch(r"[-+0-9.eE]+(\*[-+0-9.eE]+)*", expr), f"{name}: unexpected form {expr}")
    return math.prod(float(x) for x in expr.split("*"))


def read_kit():
    """Every kit figure the budget uses, with where it was read."""
    kit = kit_dir()
    mdir = kit / "libs.tech" / "ngspice" / "models"
    rel = "libs.tech/ngspice/models/"
    txt = {f: (mdir / f).read_text() for f in (
        "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib", "sg13g2_moslv_parm.lib",
        "cornerMOSlv.lib", "cornerRES.lib", "resistors_mod.lib", "cornerCAP.lib",
        "capacitors_mod.lib", "capacitors_mod_mismatch.lib")}
    va = (kit / "libs.tech" / "verilog-a" / "r3_cmc" / "r3_cmc.va").read_text()
    k = {}
    mm = txt["sg13g2_moslv_mismatch.lib"]
    for dev in ("nmos", "pmos"):
        k[f"avt_{dev}"] = param(mm, f"sg13g2_lv_{dev}_delvto_mm") * 1e3                # mV um
        k[f"abeta_{dev}"] = param(mm, f"sg13g2_lv_{dev}_factuo_mm")                    # 1 um
        k[f"dl_{dev}"] = param(mm, f"sg13g2_lv_{dev}_dl_mm") * 1e6                     # um
        k[f"dw_{dev}"] = param(mm, f"sg13g2_lv_{dev}_dw_mm") * 1e6
        # the formula that makes the figure a one-sigma Pelgrom coefficient
        need(f"delvto='agauss(0, sg13g2_lv_{dev}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'"
             in txt["sg13g2_moslv_mod_mismatch.lib"], f"{dev} delvto formula changed in the kit")
        need(f"factuo='agauss(1, sg13g2_lv_{dev}_factuo_mm/sqrt(m*l*w*1e12)"
             in txt["sg13g2_moslv_mod_mismatch.lib"], f"{dev} factuo formula changed in the kit")
    parm = txt["sg13g2_moslv_parm.lib"]
    m = re.search(r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'", parm)
    need(m, "nmos toxo not found")
    k["toxo_n"] = float(m.group(1))
    k["epsroxo"] = param(parm, "epsroxo")
    k["cox_n"] = 8.8541878128e-12 * k["epsroxo"] / k["toxo_n"] * 1e3                  # fF/um2
    cm = txt["cornerMOSlv.lib"]
    k["toxo_ff_factor"] = param(lib_section(cm, "mos_ff"), "sg13g2_lv_nmos_toxo")
    cr = txt["cornerRES.lib"]
    for sec in ("res_typ", "res_wcs", "res_bcs"):
        k[f"rsh_{sec}"] = param(lib_section(cr, sec), "rsh_rhigh")
    rh = re.search(r"^\.subckt rhigh\b(.*?)^\.ends", txt["resistors_mod.lib"], re.M | re.S)
    need(rh, "rhigh subcircuit not found")
    k["smm_rsh"] = param(rh.group(1), "smm_rsh")                                       # % um
    mw = re.search(r"\+weff=w-([0-9.eE+-]+)", rh.group(1))
    need(mw, "rhigh weff not found")
    k["rhigh_dw"] = float(mw.group(1)) * 1e6                                            # um
    need("nsmm_rsh*smm_rsh/sqrt(mMod*len*wid)" in va, "r3_cmc mismatch formula changed")
    need(re.search(r"MPIsw\(\s*sw_mmgeo\s*,\s*0\b", va), "r3_cmc sw_mmgeo default changed")
    cc = txt["cornerCAP.lib"]
    for sec in ("cap_typ", "cap_wcs", "cap_bcs"):
        k[f"carea_{sec}"] = param(lib_section(cc, sec), "cap_carea") * 1e15            # fF/um2
    mc = re.search(r"\.model cmim_core C \((.*?)\)", txt["capacitors_mod.lib"])
    need(mc, "cmim_core model not found")
    k["cjsw"] = param(mc.group(1), "CJSW") * 1e15                                      # fF/um
    need("CJ=cap_carea" in mc.group(1), "cmim_core CJ is not cap_carea")
    m = re.search(r"cap_carea_mm='agauss\(1, ([0-9.eE+-]+), ", txt["capacitors_mod_mismatch.lib"])
    need(m, "cap_carea_mm not found")
    k["cmim_mm"] = float(m.group(1)) * 100                                              # % um
    return k


# ---------------------------------------------------------------- tables
class Tables:
    def __init__(self, d):
        d = Path(d)
        names = ("rhigh.csv", "cmim.csv", "vt.csv", "gmid_nmos_tt.csv", "cinv.csv",
                 "gate058_ss.csv", "gate058_tt.csv", "mismatch.csv")
        missing = [n for n in names if not (d / n).is_file()]
        need(not missing, f"tables missing in {d}: {missing}; run python -m pyrac.tables first")
        self.dir = d
        self.rhigh = read_csv(d / "rhigh.csv")
        self.cmim = read_csv(d / "cmim.csv")
        self.vt = read_csv(d / "vt.csv")
        self.gmid = read_csv(d / "gmid_nmos_tt.csv")
        self.cinv = read_csv(d / "cinv.csv")
        self.g058 = {c: read_csv(d / f"gate058_{c}.csv") for c in ("ss", "tt")}
        self.mc = read_csv(d / "mismatch.csv")

    def r_fit(self, corner):
        """R = a + b L of rhigh W 3 um at a passive corner (least squares over the table)."""
        rows = [r for r in self.rhigh if r["passives"] == corner and r["W_um"] == W_SEG]
        need(len(rows) >= 2, f"rhigh table has no {corner}")
        L = np.array([r["L_um"] for r in rows])
        R = np.array([r["R_ohm"] for r in rows])
        b, a = np.polyfit(L, R, 1)
        need(np.max(np.abs(a + b * L - R) / R) < 0.01, "rhigh R(L) not linear within 1 %")
        return a, b

    def c_fit(self, corner):
        """C = ca A + cp P of square cap_cmim at a passive corner."""
        rows = [r for r in self.cmim if r["passives"] == corner]
        A = np.array([[r["area_um2"], 4 * r["side_um"]] for r in rows])
        C = np.array([r["C_fF"] for r in rows])
        (ca, cp), *_ = np.linalg.lstsq(A, C, rcond=None)
        return ca, cp

    def vt_at(self, corner, L, vsb):
        r = [x for x in self.vt if x["device"] == "sg13_lv_nmos" and x["corner"] == corner
             and x["L_um"] == L and x["VSB_V"] == vsb]
        need(len(r) == 1, f"no threshold for nmos {corner} L={L} VSB={vsb}")
        return r[0]["Vt_cc_V"]

    def gmid_at(self, L, vsb, vgs):
        r = [x for x in self.gmid if x["L_um"] == L and x["VSB_V"] == vsb]
        need(r, f"no gm/ID sweep for L={L} VSB={vsb}")
        v = np.array([x["VGS_V"] for x in r])
        return float(np.interp(vgs, v, [x["gm_ID_1_per_V"] for x in r])), \
            float(np.interp(vgs, v, [x["ID_W_A_per_um"] for x in r]))

    def tap1(self, corner, L, vs):
        r = [x for x in self.g058[corner] if x["L_um"] == L]
        v = np.array([x["VS_V"] for x in r])
        return float(np.interp(vs, v, [x["gm_ID_1_per_V"] for x in r])), \
            float(np.interp(vs, v, [x["ID_W_A_per_um"] for x in r]))

    def q_per_area(self, vg, vt):
        """Gate charge per area between threshold and vg: integral of Cinv (VDS 0, tt), fC/um2."""
        r = [x for x in self.cinv if x["device"] == "sg13_lv_nmos"]
        v = np.array([x["VGS_V"] for x in r])
        c = np.array([x["Cinv_fF_per_um2"] for x in r])
        xs = np.linspace(vt, vg, 200)
        return float(np.trapezoid(np.interp(xs, v, c), xs)), float(np.interp(vg, v, c))


# ---------------------------------------------------------------- formulas
def tau1(r_seg, c_tap_pf):
    """Slowest mode of the 16-segment ladder with a capacitor at every tap, ns."""
    return r_seg * c_tap_pf * 1e-3 / (2 * (1 - math.cos(math.pi / N_SEG)))


def residual(q_fc, c_pf, t1, period=T_CLK, t_eval=T_EVAL):
    """Mid-tap kick left at the next rising edge (PYRAC architecture, Error budget), mV."""
    return 1.27 * (q_fc / c_pf) * (math.exp(-(period - t_eval) / t1) - math.exp(-period / t1)) \
        / (1 - math.exp(-period / t1))


def tap_sigma(sig_r, k):
    """Ladder tap k sigma, mV, for segment sigma sig_r (relative)."""
    return LSB * sig_r * math.sqrt(k * (N_SEG - k) / N_SEG)


def rss(*xs):
    return math.sqrt(sum(x * x for x in xs))


def cmim_side(c_ff, ca, cp):
    """Side of a square cap_cmim of c_ff: ca s^2 + 4 cp s = c_ff."""
    return (-4 * cp + math.sqrt(16 * cp * cp + 4 * ca * c_ff)) / (2 * ca)


# ---------------------------------------------------------------- budget
def budget(k, t):
    b = {}
    # ladder
    a, s = t.r_fit("typ_27C")
    b["L_seg"] = (R_SEG - a) / s
    b["R_head"], b["R_per_um"] = a, s
    for cn in ("typ_27C", "wcs_0C", "bcs_70C", "wcs_70C"):
        aa, ss = t.r_fit(cn)
        b[f"R_{cn}"] = aa + ss * b["L_seg"]
    wd = W_SEG - k["rhigh_dw"]
    b["sig_r"] = k["smm_rsh"] / 100 / math.sqrt(wd * b["L_seg"])
    b["tap_mid"] = tap_sigma(b["sig_r"], N_SEG // 2)
    b["tap_seg"] = LSB * b["sig_r"]
    i_lad = (REFP - REFN) / (N_SEG * R_SEG + 2 * RSRC)
    b["I_lad"] = i_lad
    b["P_lad"] = i_lad ** 2 * N_SEG * R_SEG
    b["span_loss"] = 2 * RSRC * i_lad * 1e3
    # smallest R_seg within the ladder's power allocation: I^2 16 R = P with I = dV/(16 R + 2 rsrc)
    p_alloc, dv = 4.0e-6, REFP - REFN
    x = ((dv * dv / p_alloc - 4 * RSRC) + math.sqrt((dv * dv / p_alloc - 4 * RSRC) ** 2
                                                    - 16 * RSRC ** 2)) / 2
    b["R_min_power"] = x / N_SEG
    b["rsh_wcs_factor"] = k["rsh_res_wcs"] / k["rsh_res_typ"]
    # tap capacitors
    b["side"] = cmim_side(C_TAP * 1e3, k["carea_cap_typ"], k["cjsw"])
    ca, cp = t.c_fit("typ_27C")
    b["C_tab_typ"] = ca * b["side"] ** 2 + 4 * cp * b["side"]
    for cn, sec in (("typ_27C", "cap_typ"), ("wcs_0C", "cap_wcs"), ("wcs_70C", "cap_wcs"),
                    ("bcs_70C", "cap_bcs")):
        b[f"C_{cn}"] = (k[f"carea_{sec}"] * b["side"] ** 2 + 4 * k["cjsw"] * b["side"]) * 1e-3
    ca_w, cp_w = t.c_fit("wcs_0C")
    b["C_tab_wcs"] = (ca_w * b["side"] ** 2 + 4 * cp_w * b["side"]) * 1e-3
    b["tau_tt"] = tau1(b["R_typ_27C"], b["C_typ_27C"])
    b["tau_slow"] = tau1(b["R_wcs_0C"], b["C_wcs_0C"])
    b["tau_dr11"] = tau1(b["R_wcs_70C"], b["C_wcs_70C"])
    b["vin_pole_ns"] = RSRC * 15 * b["C_typ_27C"] * 1e-3
    # input pair: thresholds and operating points from the tables
    L = PAIR_L
    b["vt_tt"] = t.vt_at("tt", L, 0.0)
    b["vt_ss"] = t.vt_at("ss", L, 0.0)
    b["vt_ss_vs"] = t.vt_at("ss", L, VS_EST)
    b["vt_ff"] = t.vt_at("ff", L, 0.0)
    b["gmid15"], b["idw15"] = t.gmid_at(L, VS_EST, TAP15 - VS_EST)
    q_area, b["cinv_tap15"] = t.q_per_area(TAP15, b["vt_tt"])
    b["q_area"] = q_area

    def at_wl(wl):
        r = {"WL": wl}
        r["pair"] = math.sqrt(2) * k["avt_nmos"] / math.sqrt(wl)
        r["offset"] = rss(r["pair"], A_REST)
        r["Q"] = A_Q * wl / A_Q_WL
        r["res_tt"] = residual(r["Q"], b["C_typ_27C"], b["tau_tt"])
        r["res_slow"] = residual(r["Q"], b["C_wcs_0C"], b["tau_slow"])
        r["res"] = max(r["res_tt"], r["res_slow"])
        r["rss"] = rss(r["offset"], b["tap_mid"], A_NOISE)
        r["trip"] = 3 * r["rss"] + r["res"]
        r["dnl"] = 3 * math.sqrt(2) * r["rss"] + GRID + r["res"] + A_KICK_STEP
        r["dnl_bow"] = 3 * math.sqrt(2) * r["rss"] + GRID + r["res"] + A_BOW
        r["inl"] = 3 * r["rss"] + r["res"] + A_BOW
        return r

    b["arch"] = at_wl((math.sqrt(2) * k["avt_nmos"] / A_PAIR) ** 2)
    cands = []
    wl = math.ceil(b["arch"]["WL"] / WL_STEP) * WL_STEP
    while True:
        r = at_wl(wl)
        cands.append(r)
        if r["dnl"] <= LIMIT and r["trip"] <= LIMIT:
            break
        need(wl < 60, "no pair area up to 60 um2 meets the DNL line")
        wl += WL_STEP
    b["cands"] = cands
    b["fix"] = fix = cands[-1]
    # the literal reading (whole bow inside a DNL): what it would take
    rss_max = (LIMIT - GRID - fix["res"] - A_BOW) / (3 * math.sqrt(2))
    b["bow_rss_max"] = rss_max
    off_max = math.sqrt(max(rss_max ** 2 - b["tap_mid"] ** 2 - A_NOISE ** 2, 0))
    b["bow_off_max"] = off_max
    wl_try = [x * WL_STEP for x in range(int(b["arch"]["WL"] / WL_STEP), int(200 / WL_STEP))]
    ok = [w for w in wl_try if at_wl(w)["dnl_bow"] <= LIMIT]
    b["bow_wl"] = ok[0] if ok else None
    # Monte Carlo check of the coefficients read from the kit
    b["mc"] = []
    for r in t.mc:
        it = str(r["item"])
        if "pair offset" in it:
            avt = k["avt_nmos"] if "nmos" in it else k["avt_pmos"]
            want = math.sqrt(2) * avt / math.sqrt(r["W_um"] * r["L_um"])
            b["mc"].append((it, r["W_um"], r["L_um"], r["samples"], r["seed"], r["sigma"] * 1e3, want,
                            "mV"))
        else:
            want = k["smm_rsh"] / math.sqrt((r["W_um"] - k["rhigh_dw"]) * r["L_um"])
            b["mc"].append((it, r["W_um"], r["L_um"], r["samples"], r["seed"], r["sigma"] * 100, want,
                            "%"))
            b["mc_r_mean"] = r["mean"]
            b["mc_r_L"] = r["L_um"]
    # current-factor and geometry terms of the pair at tap 15, against the rest allocation
    wl = fix["WL"]
    W = wl / L
    b["W"] = W
    sb = math.sqrt(2 * (k["abeta_nmos"] ** 2 / wl + (k["dl_nmos"] / L) ** 2 + (k["dw_nmos"] / W) ** 2))
    b["sig_beta"] = sb
    b["beta15"] = sb / b["gmid15"] * 1e3
    b["latch_left"] = math.sqrt(max(A_REST ** 2 - b["beta15"] ** 2, 0))
    b["Lcands"] = []
    for Lc in (0.5, 1.0, 2.0, 3.0):
        g15, _ = t.gmid_at(Lc, VS_EST, TAP15 - VS_EST)
        Wc = wl / Lc
        sbc = math.sqrt(2 * (k["abeta_nmos"] ** 2 / wl + (k["dl_nmos"] / Lc) ** 2
                             + (k["dw_nmos"] / Wc) ** 2))
        g1, i1 = t.tap1("ss", Lc, VS_EST)
        b["Lcands"].append({"L": Lc, "W": Wc, "gmid15": g15, "beta15": sbc / g15 * 1e3,
                            "vt_ss": t.vt_at("ss", Lc, VS_EST), "gmid1": g1,
                            "i1": i1 * Wc * 1e6})
    b["Lshort"] = {"vt_ss": t.vt_at("ss", 0.13, VS_EST), "tap1": t.tap1("ss", 0.13, VS_EST)}
    # gate charge: allocation against the table estimate
    b["Q_est"] = q_area * wl
    b["Q_dr11"] = fix["Q"] * (TAP15 - b["vt_ff"]) / (TAP15 - b["vt_tt"]) / k["toxo_ff_factor"]
    b["res_dr11"] = residual(b["Q_dr11"], b["C_wcs_70C"], b["tau_dr11"])
    # evaluate time and Ctap, at slow
    b["th_rows"] = [(th, residual(fix["Q"], b["C_wcs_0C"], b["tau_slow"], t_eval=th))
                    for th in (50.0, 100.0, 200.0, 500.0)]
    b["ct_rows"] = []
    for ct in (1.0, 1.5, 2.0, 3.0):
        c_slow = ct * b["C_wcs_0C"] / C_TAP
        b["ct_rows"].append((ct, fix["Q"] / ct, tau1(b["R_wcs_0C"], c_slow),
                             residual(fix["Q"], c_slow, tau1(b["R_wcs_0C"], c_slow))))
    b["rs_rows"] = []
    for rs in (3000.0, 4000.0, 6000.0, 8000.0):
        i = (REFP - REFN) / (N_SEG * rs + 2 * RSRC)
        t_s = tau1(rs * b["R_wcs_0C"] / R_SEG, b["C_wcs_0C"])
        b["rs_rows"].append((rs, i ** 2 * N_SEG * rs * 1e6, t_s,
                             residual(fix["Q"], b["C_wcs_0C"], t_s)))
    return b


# ---------------------------------------------------------------- document
def f(x, n=2):
    return f"{x:.{n}f}"


def document(k, t, b):
    fx, ar = b["fix"], b["arch"]
    M = "libs.tech/ngspice/models/"
    o = []
    o.append("# PYRAC error budget")
    o.append("")
    o.append("Generated by `python scripts/error_budget.py` from the kit's model files and the sizing "
             "tables that `python -m pyrac.tables` writes to build/tables/; do not edit by hand. "
             "It is the budget of PYRAC architecture, \"Error budget\", and of PYRAC specification, "
             "\"Build order\" step 1. Kit paths below are under `$PDK_ROOT/ihp-sg13g2/`. A figure marked "
             "*allocation, not yet measured* is the architecture's allocation, to be replaced by the "
             "comparator's own bench (offset, .noise estimate, gate charge, kick).")
    o.append("")
    o.append(f"LSB = {f(LSB)} mV; limit per trip point and per DNL: LSB/2 = {LSB / 2:.3f} mV; "
             f"DNL grid term LSB/8 = {GRID:.3f} mV (DR10).")
    o.append("")
    o.append("## Kit figures")
    o.append("")
    o.append("| figure | value | source |")
    o.append("|---|---|---|")
    o.append(f"| NMOS Vt mismatch, one sigma per device | {f(k['avt_nmos'], 1)} mV um / sqrt(W L m) | "
             f"`{M}sg13g2_moslv_mismatch.lib` sg13g2_lv_nmos_delvto_mm; formula "
             "delvto = agauss(0, delvto_mm/sqrt(m l w 1e12), 1) in `sg13g2_moslv_mod_mismatch.lib` |")
    o.append(f"| PMOS Vt mismatch | {f(k['avt_pmos'], 1)} mV um | sg13g2_lv_pmos_delvto_mm, same formula |")
    o.append(f"| NMOS current-factor mismatch | {k['abeta_nmos'] * 100:.2f} % um | "
             "sg13g2_lv_nmos_factuo_mm (factuo = agauss(1, factuo_mm/sqrt(m l w 1e12), 1)) |")
    o.append(f"| NMOS L and W, one sigma, absolute | {k['dl_nmos'] * 1e3:.0f} nm, "
             f"{k['dw_nmos'] * 1e3:.0f} nm | sg13g2_lv_nmos_dl_mm, _dw_mm |")
    o.append(f"| NMOS oxide: toxo, Cox | {k['toxo_n'] * 1e9:.4f} nm, {f(k['cox_n'])} fF/um2 | "
             f"`{M}sg13g2_moslv_parm.lib` toxo, epsroxo = {k['epsroxo']:g} |")
    o.append(f"| NMOS inversion capacitance at tap 15, VDS 0 | {f(b['cinv_tap15'])} fF/um2 | "
             "table cinv.csv (intrinsic Cgg/(Weff Leff), L 3 um, tt) |")
    o.append(f"| rhigh sheet resistance typ / wcs / bcs | {k['rsh_res_typ']:.0f} / {k['rsh_res_wcs']:.0f} / "
             f"{k['rsh_res_bcs']:.0f} ohm/sq | `{M}cornerRES.lib` rsh_rhigh |")
    o.append(f"| rhigh mismatch | {k['smm_rsh']:g} % um / sqrt((W - {k['rhigh_dw']:g} um) L) | "
             f"`{M}resistors_mod.lib` rhigh smm_rsh; `libs.tech/verilog-a/r3_cmc/r3_cmc.va`: "
             "exp(0.01 nsmm_rsh smm_rsh / sqrt(m len wid)), drawn geometry (sw_mmgeo = 0), "
             "wid = weff = w - 0.04 um |")
    o.append(f"| cap_cmim area capacitance typ / wcs / bcs | {f(k['carea_cap_typ'], 3)} / "
             f"{f(k['carea_cap_wcs'], 3)} / {f(k['carea_cap_bcs'], 3)} fF/um2 | `{M}cornerCAP.lib` "
             "cap_carea |")
    o.append(f"| cap_cmim perimeter capacitance | {f(k['cjsw'], 3)} fF/um | `{M}capacitors_mod.lib` "
             "cmim_core CJSW |")
    o.append(f"| cap_cmim mismatch | {k['cmim_mm']:g} % um | `{M}capacitors_mod_mismatch.lib` "
             "cap_carea_mm |")
    for it, w, l, n, seed, got, want, u in b["mc"]:
        o.append(f"| check: {it}, W {w:g} L {l:g} um, sigma | {got:.3f} {u} measured, {want:.3f} {u} "
                 f"from the coefficients above | table mismatch.csv: seeded Monte Carlo, {n:.0f} samples, "
                 f"seed {seed:.0f}, mismatch sections of cornerMOSlv.lib and cornerRES.lib |")
    a_t, s_t = t.r_fit("typ_27C")
    r_nom = a_t + s_t * b["mc_r_L"]
    o.append("")
    dev = max(abs(got / want - 1) for _i, _w, _l, _n, _s, got, want, _u in b["mc"]) * 100
    o.append(f"The Monte Carlo lands within {dev:.1f} % of the coefficients; a sigma from "
             f"{b['mc'][0][3]:.0f} samples has a spread of about {100 / math.sqrt(2 * b['mc'][0][3]):.1f} %. "
             "One trait of the kit: `resistors_mod_mismatch.lib` draws "
             "nsmm_rsh = gauss(1, 1, 1), of mean 1, so every rhigh in a mismatch run sits one sigma high "
             f"(here {(b['mc_r_mean'] / r_nom - 1) * 100:+.1f} % on {r_nom:.0f} ohm); ratios, and so the "
             "taps, are unaffected.")
    o.append("")

    o.append("## Ladder and tap capacitors")
    o.append("")
    o.append("| figure | value | from |")
    o.append("|---|---|---|")
    o.append(f"| R_seg, rhigh W {W_SEG:g} um | {R_SEG / 1e3:g} kohm at L = {f(b['L_seg'])} um | "
             f"table rhigh.csv, tt 27 C: R = {b['R_head']:.0f} + {b['R_per_um']:.1f} ohm/um x L |")
    o.append(f"| R_seg at slow (wcs, 0 C) / fast (bcs, 70 C) / DR11 (wcs, 70 C) | "
             f"{b['R_wcs_0C'] / 1e3:.2f} / {b['R_bcs_70C'] / 1e3:.2f} / {b['R_wcs_70C'] / 1e3:.2f} kohm | "
             f"table rhigh.csv at that L (kit rsh_rhigh wcs/typ = {b['rsh_wcs_factor']:.2f}; rhigh's tc1 adds the rest "
             "at 0 C) |")
    o.append(f"| sigma_R of a segment | {b['sig_r'] * 100:.2f} % | kit rhigh mismatch, "
             f"{W_SEG - k['rhigh_dw']:g} x {f(b['L_seg'])} um |")
    o.append(f"| ladder tap sigma, mid tap (k = 8) | {f(b['tap_mid'], 3)} mV | LSB x sigma_R x "
             "sqrt(k(16-k)/16) |")
    o.append(f"| ladder current and power, tt (any VDD) | {b['I_lad'] * 1e6:.2f} uA, "
             f"{b['P_lad'] * 1e6:.2f} uW | (REFP - REFN)/(16 R_seg + 2 rsrc); power I^2 16 R_seg "
             "at the macro's pins (allocation 4.0 uW) |")
    o.append(f"| span lost in the two 1 kohm sources | {f(b['span_loss'], 1)} mV "
             f"({b['span_loss'] / (REFP - REFN) / 10:.1f} %) | 2 rsrc I |")
    o.append(f"| Ctap = Cvin | {C_TAP:g} pF: cap_cmim {f(b['side'])} x {f(b['side'])} um "
             f"({b['side'] ** 2:.0f} um2) | kit cap_carea and CJSW; table cmim.csv gives "
             f"{b['C_tab_typ'] / 1e3:.3f} pF for it |")
    o.append(f"| Ctap at slow (cap_wcs) | {f(b['C_wcs_0C'], 3)} pF | kit cap_carea x "
             f"{k['carea_cap_wcs'] / k['carea_cap_typ']:.2f}; table {f(b['C_tab_wcs'], 3)} pF |")
    o.append(f"| cap_cmim mismatch of Ctap | {k['cmim_mm'] / b['side']:.3f} % | "
             "negligible |")
    o.append(f"| tau1 = R_seg Ctap / (2 (1 - cos(pi/16))) = 26.0 R_seg Ctap | tt {b['tau_tt']:.0f} ns, "
             f"slow {b['tau_slow']:.0f} ns, DR11 {b['tau_dr11']:.0f} ns | the two rows above |")
    o.append(f"| VIN pole, rsrc x 15 Cvin | {b['vin_pole_ns']:.0f} ns | tt |")
    o.append("")

    o.append("## Input pair")
    o.append("")
    o.append(f"The architecture's area, {A_PAIR:g} mV of the {A_OFFSET:g} mV offset allocation: "
             f"W L >= (sqrt(2) x {k['avt_nmos']:g} / {A_PAIR:g})^2 = {ar['WL']:.2f} um2. The kit's "
             f"coefficient is {k['avt_nmos']:g} mV um for one device at one sigma (agauss with sigma 1), "
             "so the architecture's figure stands as written. The rest of the allocation, "
             f"sqrt({A_OFFSET:g}^2 - {A_PAIR:g}^2) = {A_REST:.2f} mV, holds the latch, the PMOS and the "
             "current factor.")
    o.append("")
    o.append("The DNL line below does not close at that area once the systematic kick has a term: "
             f"the area is raised on a {WL_STEP:g} um2 grid until both lines hold, with the gate charge "
             f"growing with the area (Q = {A_Q:g} fC x W L / {A_Q_WL:g} um2, allocation, not yet "
             "measured):")
    o.append("")
    o.append("| W L um2 | pair sigma mV | offset sigma mV | RSS mV | Q fC | residual slow mV | "
             "per trip point mV | per DNL mV |")
    o.append("|---|---|---|---|---|---|---|---|")
    for r in [ar] + b["cands"]:
        o.append(f"| {r['WL']:.2f} | {f(r['pair'])} | {f(r['offset'])} | {f(r['rss'])} | {r['Q']:.0f} | "
                 f"{f(r['res_slow'])} | {f(r['trip'])} | {f(r['dnl'])} |")
    o.append("")
    o.append(f"Fixed: **W L = {fx['WL']:g} um2 per device**, comparator offset design target "
             f"{f(fx['offset'])} mV (was {A_OFFSET:g}); the DNL line is then {f(fx['dnl'])} mV against "
             f"{LIMIT:.3f}, a margin of only {LIMIT - fx['dnl']:.2f} mV (see Budget). Length {PAIR_L:g} um, so W = {f(b['W'])} um "
             "(fingers as the layout wants). Why this length, at the same area (tap 15: gate "
             f"{TAP15:.3f} V, source {VS_EST:g} V, estimate; tap 1 at slow: gate {TAP1:.3f} V, source "
             f"{VS_EST:g} V):")
    o.append("")
    o.append("| L um | W um | gm/ID tap 15, tt | current-factor and L, W terms at tap 15, mV | "
             "Vt ss 0 C (VSB 0.15) V | gm/ID tap 1, ss | ID tap 1, ss, uA |")
    o.append("|---|---|---|---|---|---|---|")
    for c in b["Lcands"]:
        o.append(f"| {c['L']:g} | {f(c['W'])} | {f(c['gmid15'], 1)} | {f(c['beta15'])} | "
                 f"{f(c['vt_ss'], 3)} | {f(c['gmid1'], 1)} | {f(c['i1'], 1)} |")
    o.append("")
    sh = b["Lshort"]
    o.append(f"At tap 15 the pair is in strong inversion (gm/ID about {b['gmid15']:.1f}), so the kit's "
             f"current-factor mismatch ({k['abeta_nmos'] * 100:g} % um) and its absolute L sigma "
             f"({k['dl_nmos'] * 1e3:g} nm) enter as sigma(dbeta/beta)/(gm/ID); the L term falls with L. "
             f"At L = {PAIR_L:g} um they give {f(b['beta15'])} mV, inside the {A_REST:.2f} mV rest, "
             f"leaving {f(b['latch_left'])} mV for the latch and the PMOS (allocation, not yet "
             "measured). Longer L buys nothing more (the area-scaled current-factor part stays) and costs "
             "current at tap 1. The suspected slow "
             f"tap-1 case (PYRAC design review, \"Suspected, not confirmed\"): at L = {PAIR_L:g} um, "
             f"ss 0 C, Vt is {f(b['vt_ss'], 3)} V (VSB 0) and {f(b['vt_ss_vs'], 3)} V (VSB {VS_EST:g}), so "
             f"a {TAP1:.2f} V gate over a 0.1 to 0.2 V source is about {f(TAP1 - 0.2 - b['vt_ss_vs'], 2)} to "
             f"{f(TAP1 - 0.1 - b['vt_ss_vs'], 2)} V above threshold: moderate inversion, not "
             f"near threshold. Only a short pair would be: at L = 0.13 um Vt(ss, VSB {VS_EST:g}) is "
             f"{f(sh['vt_ss'], 3)} V and gm/ID {f(sh['tap1'][0], 1)} at ID/W "
             f"{sh['tap1'][1] * 1e6:.2f} uA/um. Thresholds by the constant-current method "
             "(100 nA x W/L, VDS 0.6 V), table vt.csv.")
    o.append("")
    o.append(f"Gate charge: the allocation is {fx['Q']:.0f} fC at this area (allocation, not yet "
             f"measured). From the tables, Q = W L x integral of Cinv from Vt ({f(b['vt_tt'], 3)} V, "
             f"tt) to tap 15 = {b['Q_est']:.0f} fC (VDS 0, tt; table cinv.csv), the same size. "
             f"The architecture's Cox of 15.4 fF/um2 is the oxide value ({f(k['cox_n'])}); in inversion "
             f"the gate holds {f(b['cinv_tap15'])} fF/um2.")
    o.append("")

    o.append("## Kickback residual, evaluate time, Ctap and R_seg")
    o.append("")
    o.append("residual = 1.27 (Q/Ctap) (e^(-(T-Th)/tau1) - e^(-T/tau1)) / (1 - e^(-T/tau1)), "
             f"T = {T_CLK:g} ns, Th = {T_EVAL:g} ns, Q = {fx['Q']:.0f} fC (allocation, scaled by area).")
    o.append("")
    o.append("| corner | R_seg kohm | Ctap pF | tau1 ns | Q/Ctap mV | residual mV |")
    o.append("|---|---|---|---|---|---|")
    o.append(f"| tt 27 C | {b['R_typ_27C'] / 1e3:.2f} | {f(b['C_typ_27C'], 3)} | {b['tau_tt']:.0f} | "
             f"{fx['Q'] / b['C_typ_27C']:.1f} | {f(fx['res_tt'])} |")
    o.append(f"| slow (rhigh wcs, cap wcs, 0 C) | {b['R_wcs_0C'] / 1e3:.2f} | {f(b['C_wcs_0C'], 3)} | "
             f"{b['tau_slow']:.0f} | {fx['Q'] / b['C_wcs_0C']:.1f} | {f(fx['res_slow'])} |")
    o.append(f"| DR11 (ff devices, wcs passives, 70 C; Q scaled by (tap15 - Vt) and toxo, estimate) | "
             f"{b['R_wcs_70C'] / 1e3:.2f} | {f(b['C_wcs_70C'], 3)} | {b['tau_dr11']:.0f} | "
             f"{b['Q_dr11'] / b['C_wcs_70C']:.1f} | {f(b['res_dr11'])} |")
    o.append("")
    o.append("At slow, against the evaluate time, Ctap (= Cvin) and R_seg, one changed at a time:")
    o.append("")
    o.append("| evaluate time ns | " + " | ".join(f"{th:g}" for th, _ in b["th_rows"]) + " |")
    o.append("|---|" + "---|" * len(b["th_rows"]))
    o.append("| residual mV | " + " | ".join(f(r) for _, r in b["th_rows"]) + " |")
    o.append("")
    o.append("| Ctap pF (typical value) | " + " | ".join(f"{c[0]:g}" for c in b["ct_rows"]) + " |")
    o.append("|---|" + "---|" * len(b["ct_rows"]))
    o.append("| dip at the decision Q/Ctap at tt, mV | " + " | ".join(f"{c[1]:.0f}" for c in b["ct_rows"]) + " |")
    o.append("| tau1 ns | " + " | ".join(f"{c[2]:.0f}" for c in b["ct_rows"]) + " |")
    o.append("| residual mV | " + " | ".join(f(c[3]) for c in b["ct_rows"]) + " |")
    o.append("")
    o.append("| R_seg kohm (tt) | " + " | ".join(f"{r[0] / 1e3:g}" for r in b["rs_rows"]) + " |")
    o.append("|---|" + "---|" * len(b["rs_rows"]))
    o.append("| ladder power uW | " + " | ".join(f(r[1]) for r in b["rs_rows"]) + " |")
    o.append("| tau1 ns | " + " | ".join(f"{r[2]:.0f}" for r in b["rs_rows"]) + " |")
    o.append("| residual mV | " + " | ".join(f(r[3]) for r in b["rs_rows"]) + " |")
    o.append("")
    o.append(f"Kept: evaluate {T_EVAL:g} ns of {T_CLK:g} ns (a 50 % duty leaves several mV; shorter "
             "squeezes the 50 ns decision row), Ctap = Cvin = "
             f"{C_TAP:g} pF (smaller lowers the residual but deepens the dip that the systematic kick "
             f"scales with; larger raises the residual at slow, tau1 growing faster than Q/Ctap falls), "
             f"R_seg = {R_SEG / 1e3:g} kohm (a round "
             f"figure above the {b['R_min_power'] / 1e3:.2f} kohm that the 4.0 uW ladder allocation "
             "allows; more raises tau1 and the residual).")
    o.append("")

    o.append("## Budget")
    o.append("")
    o.append("| term | figure mV | source |")
    o.append("|---|---|---|")
    o.append(f"| input pair, Vt | {f(fx['pair'])} | kit, W L = {fx['WL']:g} um2 |")
    o.append(f"| rest: latch, PMOS, current factor | {f(A_REST)} | allocation, not yet measured "
             f"(pair's current-factor and L terms {f(b['beta15'])} of it, kit and tables) |")
    o.append(f"| comparator offset sigma | {f(fx['offset'])} | RSS of the two |")
    o.append(f"| ladder tap sigma, mid tap | {f(b['tap_mid'])} | kit and table rhigh.csv |")
    o.append(f"| comparator noise | {f(A_NOISE)} | allocation, not yet measured |")
    o.append(f"| RSS | {f(fx['rss'])} | |")
    o.append(f"| residual kickback at the next evaluation, worst of tt and slow | {f(fx['res'])} | "
             "formula above; Q allocation, not yet measured |")
    o.append(f"| systematic kick, step between neighbouring trip points | {f(A_KICK_STEP)} | "
             f"allocation, not yet measured (a {A_BOW:g} mV bow, endpoint line removed, steps by at "
             f"most 4 x {A_BOW:g}/14 = {4 * A_BOW / 14:.2f} mV if smooth) |")
    o.append(f"| systematic kick at the decision (INL bow) | {f(A_BOW)} | allocation, not yet "
             "measured |")
    o.append("")
    o.append("| line | total mV | limit mV | |")
    o.append("|---|---|---|---|")
    o.append(f"| per trip point: 3 x RSS + residual | {f(fx['trip'])} | {LIMIT:.3f} | "
             f"{'meets' if fx['trip'] <= LIMIT else 'FAILS'} |")
    o.append(f"| per DNL: 3 x sqrt(2) x RSS + LSB/8 + residual + systematic kick step | {f(fx['dnl'])} "
             f"| {LIMIT:.3f} | {'meets' if fx['dnl'] <= LIMIT else 'FAILS'} |")
    o.append(f"| per DNL with the whole {A_BOW:g} mV bow as the kick term | {f(fx['dnl_bow'])} | "
             f"{LIMIT:.3f} | {'meets' if fx['dnl_bow'] <= LIMIT else 'fails'} |")
    o.append(f"| INL: 3 x RSS + residual + bow | {f(fx['inl'])} | {LIMIT:.3f} | "
             f"{'meets' if fx['inl'] <= LIMIT else 'FAILS'} |")
    o.append("")
    o.append(f"The DNL line is the tight one: at the architecture's {ar['WL']:.1f} um2 it is "
             f"{f(ar['dnl'])} mV with the kick step, {f(ar['dnl'] - A_KICK_STEP)} mV without it. Were the "
             f"whole bow to land between two neighbours, RSS would have to stay under "
             f"{f(b['bow_rss_max'])} mV, an offset under {f(b['bow_off_max'])} mV: "
             + (f"a pair of {b['bow_wl']:g} um2 (with Q growing alike) " if b["bow_wl"] else
                f"no pair area up to 200 um2 gets there (the rest held at {A_REST:.2f} mV; Q and the "
                "residual grow with the area), ")
             + "so the ramp bench must print the kick step between "
             f"neighbouring taps (tap dip minus VIN dip) and hold it to {A_KICK_STEP:g} mV. The line is "
             "conservative in two terms: the residual and the ladder enter a DNL only through their "
             f"difference between neighbours (the residual's mode differs by about pi/16 from tap to "
             f"tap; a segment's error is {f(b['tap_seg'])} mV against sqrt(2) x {f(b['tap_mid'])}).")
    o.append("")
    return "\n".join(o)


def main(argv=None):
    ap = argparse.ArgumentParser(description="PYRAC error budget -> doc/error-budget.md")
    ap.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    ap.add_argument("--out", default=str(ROOT / "doc" / "error-budget.md"))
    a = ap.parse_args(argv)
    k = read_kit()
    t = Tables(a.tables)
    b = budget(k, t)
    text = document(k, t, b)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    fx = b["fix"]
    print(f"kit NMOS A_VT {k['avt_nmos']:g} mV um, PMOS {k['avt_pmos']:g} mV um; "
          f"architecture's area {b['arch']['WL']:.2f} um2")
    print(f"pair W L {fx['WL']:g} um2 (L {PAIR_L:g} um, W {b['W']:.2f} um), offset target "
          f"{fx['offset']:.2f} mV; R_seg {R_SEG / 1e3:g} kohm at rhigh W {W_SEG:g} L {b['L_seg']:.2f} um "
          f"(sigma_R {b['sig_r'] * 100:.2f} %); Ctap = Cvin {C_TAP:g} pF ({b['side']:.2f} um square)")
    print(f"residual tt {fx['res_tt']:.2f} mV, slow {fx['res_slow']:.2f} mV; ladder {b['P_lad'] * 1e6:.2f} uW; "
          f"per trip point {fx['trip']:.2f} mV, per DNL {fx['dnl']:.2f} mV (limit {LIMIT:.3f})")
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
