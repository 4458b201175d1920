"""gm/ID, threshold, delay and passive tables of the kit's sg13_lv devices, for sizing PYRAC.

    python -m pyrac.tables [--out build/tables]      (or: python pyrac/tables.py)

Every figure comes from an ngspice run made here, in batch mode with one thread, in the run folder
<out>/run (decks, logs, raw columns, .spiceinit). Models: $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models,
PSP 103 and r3_cmc through OSDI. Files written to <out>:

  gmid_<dev>_<corner>.csv  VGS swept 0..1.2 V in 5 mV steps, W = 1 um, L in LS_UM, |VDS| = 0.6 V,
                           source at |VSB| (0 V; NMOS also 0.15 V). ID is the drain source's current,
                           gm and the capacitances are PSP's operating-point values read from
                           n.xK.nsg13_lv_<dev> (cgg intrinsic; cgg_tot = cgg + cgsol + cgdol, overlaps
                           included), so Cgg/W is from the operating point; one point is checked
                           against .ac (summary.txt), and the run fails if they differ by over 5 %.
  vt.csv                   threshold by the constant-current method: |VGS| where |ID| = 100 nA x W/L
                           (drawn W, L), at |VDS| = 0.6 V; PSP's own vth beside it.
  gate058_<corner>.csv     NMOS, gate fixed at 0.58 V (tap 1), source swept 0..0.3 V, drain 0.6 V above
                           the source, body at 0: the input pair at tap 1.
  cinv.csv                 intrinsic gate capacitance per area, Cgg/(Weff Leff), at VDS = 0, L = 3 um,
                           |VGS| swept 0..1.2 V: the gate's charge per volt in inversion.
  delay.csv                minimum inverter (NMOS 0.3 um, PMOS 0.6 um, L 0.13 um) driven by a copy of
                           itself, loads 2..50 fF: tpHL, tpLH, tpd and 20-80 % output transitions.
  rhigh.csv, cmim.csv      rhigh W = 3 um against L (31.25 mV across, .op) and square cap_cmim (.ac at
                           1 MHz), at the passive corners.
  mismatch.csv             seeded Monte Carlo (mos_tt_mismatch, res_typ_mismatch) of matched NMOS and
                           PMOS pairs and of one ladder segment: the sigmas the kit's coefficients give.
  summary.txt              the figures a designer reads first.

Corners (PYRAC architecture, Corners): tt = mos_tt 1.2 V 27 C; ss = mos_ss 1.08 V 0 C (slow, with wcs
passives); ff = mos_ff 1.32 V 70 C (fast, with bcs passives).
"""
import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

LS_UM = (0.13, 0.5, 1.0, 2.0, 3.0)      # channel lengths of the gm/ID tables
W_UM = 1.0                              # width of the gm/ID tables (one finger)
VDS = 0.6                               # |VDS| of the gm/ID tables
VGS_MAX, VGS_STEP = 1.2, 0.005
I_CC = 100e-9                           # constant-current threshold: |ID| = I_CC x W/L
VSB_NMOS = (0.0, 0.15)                  # NMOS source above body: 0, and the pair's source at tap 1
GATE_TAP1 = 0.58                        # tap 1 = REFN + 1 LSB = 0.58125 V (PYRAC specification)
LOADS_FF = (2, 5, 10, 20, 30, 50)       # inverter loads
INV_WN, INV_WP, INV_L = 0.3, 0.6, 0.13  # minimum inverter
RHIGH_W = 3.0
RHIGH_L = (2.0, 4.0, 8.0, 8.8, 12.0, 16.0)
V_SEG = 0.03125                         # one LSB across a ladder segment
CMIM_SIDES = (10.0, 20.0, 36.5)         # square cap_cmim sides, um

CORNERS = {
    "tt": {"mos": "mos_tt", "vdd": 1.2, "temp": 27},
    "ss": {"mos": "mos_ss", "vdd": 1.08, "temp": 0},
    "ff": {"mos": "mos_ff", "vdd": 1.32, "temp": 70},
}
# passive corners: name -> (cornerRES section, cornerCAP section, temperature)
PASSIVES = {
    "typ_27C": ("res_typ", "cap_typ", 27),
    "wcs_0C": ("res_wcs", "cap_wcs", 0),     # slow corner
    "bcs_70C": ("res_bcs", "cap_bcs", 70),   # fast corner
    "wcs_70C": ("res_wcs", "cap_wcs", 70),   # DR11: ff devices with wcs passives
}


def pdk_models():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (models / "cornerMOSlv.lib").is_file():
        raise SystemExit(f"tables: kit models not found under {models} (set PDK_ROOT)")
    return models


def osdi_dir():
    return pdk_models().parent / "osdi"


def spiceinit_text():
    o = osdi_dir()
    return ("set num_threads=1\n"
            f"osdi '{o / 'psp103.osdi'}'\n"
            f"osdi '{o / 'r3_cmc.osdi'}'\n")


ERROR_RE = re.compile(r"^\s*error|\berror\b|singular matrix|timestep too small|no such vector",
                      re.IGNORECASE)


def run_deck(rundir, name, text, outputs):
    """Run one deck in batch mode in rundir; fail on ngspice errors or missing outputs."""
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(spiceinit_text())
    for out in outputs:
        (rundir / out).unlink(missing_ok=True)
    deck = rundir / f"{name}.cir"
    log = rundir / f"{name}.log"
    deck.write_text(text)
    proc = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=rundir,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    logtext = log.read_text(errors="replace") if log.exists() else ""
    bad = [ln for ln in (logtext + proc.stdout + proc.stderr).splitlines() if ERROR_RE.search(ln)]
    missing = [o for o in outputs if not (rundir / o).is_file()]
    if proc.returncode != 0 or bad or missing:
        raise RuntimeError(f"ngspice run {deck} failed (rc {proc.returncode}); "
                           f"errors: {bad[:5]}; missing outputs: {missing}")
    return [read_wrdata(rundir / o) for o in outputs]


def read_wrdata(path):
    """Columns written by wrdata with wr_singlescale and wr_vecnames: header line, then numbers."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 1:
        raise RuntimeError(f"{path}: {data.shape} does not match header {names}")
    return names, data


def header(title, corner=None, res=None, cap=None, temp=None):
    m = pdk_models()
    out = [f"* {title} (generated by pyrac/tables.py)"]
    if corner:
        out.append(f".lib {m / 'cornerMOSlv.lib'} {corner}")
    if res:
        out.append(f".lib {m / 'cornerRES.lib'} {res}")
    if cap:
        out.append(f".lib {m / 'cornerCAP.lib'} {cap}")
    if temp is not None:
        out.append(f".temp {temp}")
    return out


CONTROL_HEAD = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]


def opvars(k, dev, names):
    return [f"@n.x{k}.nsg13_lv_{dev}[{n}]" for n in names]


# ---------------------------------------------------------------- MOS sweeps
def mos_sweep(rundir, dev, corner, vsb, vds=VDS, ls=LS_UM, name=None):
    """VGS sweep of one device type at all L: returns {L: dict of arrays}; magnitudes throughout."""
    s = 1.0 if dev == "nmos" else -1.0
    c = CORNERS[corner]
    name = name or f"gmid_{dev}_{corner}_vsb{int(round(vsb * 1000))}mV_vds{int(round(vds * 1000))}mV"
    lines = header(f"sg13_lv_{dev} VGS sweep, {corner}, VSB {vsb} V, VDS {vds} V",
                   corner=c["mos"], temp=c["temp"])
    lines += ["Vb b 0 0", f"Vsb s b {s * vsb:g}", "Vgs g s 0"]
    for k, l in enumerate(ls, 1):
        lines.append(f"Vd{k} d{k} s {s * vds:g}")
        lines.append(f"X{k} d{k} g s b sg13_lv_{dev} w={W_UM:g}u l={l:g}u ng=1")
    ops = ("gm", "gds", "cgg", "cgsol", "cgdol", "vth")
    vecs = []
    for k in range(1, len(ls) + 1):
        vecs += [f"i(vd{k})"] + opvars(k, dev, ops)
    out = f"{name}.dat"
    lines += CONTROL_HEAD + ["save " + " ".join(vecs),
                             f"dc vgs 0 {s * VGS_MAX:g} {s * VGS_STEP:g}",
                             f"wrdata {out} " + " ".join(vecs), ".endc", ".end", ""]
    (names, d), = run_deck(rundir, name, "\n".join(lines), [out])
    npts = int(round(VGS_MAX / VGS_STEP)) + 1
    if d.shape[0] != npts:
        raise RuntimeError(f"{name}: {d.shape[0]} points, expected {npts}")
    vgs = np.abs(d[:, 0])
    res = {}
    n = 1 + len(ops)
    for k, l in enumerate(ls):
        blk = d[:, 1 + k * n: 1 + (k + 1) * n]
        i_d = -s * blk[:, 0]          # current out of the drain source's + node into the drain
        if np.any(i_d[vgs > 0.3] <= 0):
            raise RuntimeError(f"{name}: L={l}: drain current of the wrong sign")
        gm, gds, cgg, cgsol, cgdol, vth = (np.abs(blk[:, j]) for j in range(1, n))
        res[l] = {"vgs": vgs, "id": i_d, "gm": gm, "gds": gds, "cgg": cgg,
                  "cgg_tot": cgg + cgsol + cgdol, "vth": vth}
    return res


def vt_cc(vgs, i_d, w_um, l_um, i0=I_CC):
    """Constant-current threshold: VGS where ID = i0 x W/L, interpolated in log(ID)."""
    target = i0 * w_um / l_um
    ok = i_d > 0
    x, y = vgs[ok], np.log(i_d[ok])
    if not (y[0] < np.log(target) < y[-1]):
        raise ValueError("constant-current threshold outside the sweep")
    j = int(np.argmax(y > np.log(target)))
    return float(x[j - 1] + (np.log(target) - y[j - 1]) * (x[j] - x[j - 1]) / (y[j] - y[j - 1]))


def write_gmid(path, dev, corner, vsb, sweep):
    cols = ["device", "corner", "temp_C", "W_um", "L_um", "VSB_V", "VDS_V", "VGS_V", "ID_A", "gm_S",
            "gm_ID_1_per_V", "ID_W_A_per_um", "gds_S", "Cgg_W_fF_per_um", "Cgg_intr_W_fF_per_um",
            "vth_psp_V"]
    new = not path.exists()
    with path.open("a", newline="") as f:
        w = csv.writer(f)
        if new:
            w.writerow(cols)
        for l, r in sweep.items():
            for j in range(len(r["vgs"])):
                w.writerow([f"sg13_lv_{dev}", corner, CORNERS[corner]["temp"], W_UM, l, vsb, VDS,
                            f"{r['vgs'][j]:.4f}", f"{r['id'][j]:.6e}", f"{r['gm'][j]:.6e}",
                            f"{r['gm'][j] / r['id'][j]:.5g}", f"{r['id'][j] / W_UM:.6e}",
                            f"{r['gds'][j]:.6e}", f"{r['cgg_tot'][j] * 1e15 / W_UM:.5g}",
                            f"{r['cgg'][j] * 1e15 / W_UM:.5g}", f"{r['vth'][j]:.5g}"])


def at(x, xs, ys):
    return float(np.interp(x, xs, ys))


# ---------------------------------------------------------------- gate at tap 1
def gate058(rundir, corner, ls=LS_UM):
    c = CORNERS[corner]
    name = f"gate058_{corner}"
    lines = header(f"sg13_lv_nmos, gate {GATE_TAP1} V, source swept, {corner}",
                   corner=c["mos"], temp=c["temp"])
    lines += [f"Vg g 0 {GATE_TAP1}", "Vs s 0 0"]
    for k, l in enumerate(ls, 1):
        lines.append(f"Vd{k} d{k} s {VDS:g}")
        lines.append(f"X{k} d{k} g s 0 sg13_lv_nmos w={W_UM:g}u l={l:g}u ng=1")
    vecs = []
    for k in range(1, len(ls) + 1):
        vecs += [f"i(vd{k})"] + opvars(k, "nmos", ("gm", "vth"))
    out = f"{name}.dat"
    lines += CONTROL_HEAD + ["save " + " ".join(vecs), "dc vs 0 0.3 0.01",
                             f"wrdata {out} " + " ".join(vecs), ".endc", ".end", ""]
    (names, d), = run_deck(rundir, name, "\n".join(lines), [out])
    vs = d[:, 0]
    res = {}
    for k, l in enumerate(ls):
        i_d = -d[:, 1 + 3 * k]
        res[l] = {"vs": vs, "id": i_d, "gm": np.abs(d[:, 2 + 3 * k]), "vth": d[:, 3 + 3 * k]}
    return res


# ---------------------------------------------------------------- inversion capacitance
def cinv(rundir, dev, l_um=3.0):
    s = 1.0 if dev == "nmos" else -1.0
    c = CORNERS["tt"]
    name = f"cinv_{dev}"
    lines = header(f"sg13_lv_{dev} gate capacitance at VDS = 0", corner=c["mos"], temp=c["temp"])
    lines += ["Vgs g 0 0", f"X1 d g 0 0 sg13_lv_{dev} w={W_UM:g}u l={l_um:g}u ng=1", "Vd d 0 0"]
    vecs = opvars(1, dev, ("cgg", "cgsol", "cgdol", "weff", "leff"))
    out = f"{name}.dat"
    lines += CONTROL_HEAD + ["save " + " ".join(vecs), f"dc vgs 0 {s * VGS_MAX:g} {s * 0.02:g}",
                             f"wrdata {out} " + " ".join(vecs), ".endc", ".end", ""]
    (names, d), = run_deck(rundir, name, "\n".join(lines), [out])
    vgs = np.abs(d[:, 0])
    cgg, cgsol, cgdol, weff, leff = (np.abs(d[:, j]) for j in range(1, 6))
    return {"vgs": vgs, "cinv_fF_um2": cgg / (weff * leff) * 1e15 * 1e-12,
            "ctot_fF_um2": (cgg + cgsol + cgdol) / (W_UM * l_um) * 1e15,
            "weff_um": weff * 1e6, "leff_um": leff * 1e6, "l_um": l_um}


def cgg_check(rundir, l_um=1.0, vgs=0.6):
    """Total gate capacitance two ways: PSP's op values (cgg + cgsol + cgdol) and .ac at 1 MHz."""
    name = "cgg_check"
    lines = header("sg13_lv_nmos gate capacitance, op against ac", corner="mos_tt", temp=27)
    lines += [f"Vgs g 0 dc {vgs} ac 1", f"Vd d 0 {VDS}",
              f"X1 d g 0 0 sg13_lv_nmos w={W_UM:g}u l={l_um:g}u ng=1"]
    vecs = opvars(1, "nmos", ("cgg", "cgsol", "cgdol"))
    lines += CONTROL_HEAD + ["op", "wrdata cgg_check_op.dat " + " ".join(vecs),
                             "ac lin 1 1meg 1meg",
                             "let cg = abs(imag(i(vgs)))/(2*pi*frequency)",
                             "wrdata cgg_check_ac.dat real(cg)", ".endc", ".end", ""]
    (on, od), (an, ad) = run_deck(rundir, name, "\n".join(lines),
                                  ["cgg_check_op.dat", "cgg_check_ac.dat"])
    return float(np.sum(np.abs(od[0, 1:4]))), float(ad[0, 1]), l_um, vgs


# ---------------------------------------------------------------- inverter delay
def crossing(t, v, level, rising, after=0.0):
    """First time after `after` where v crosses level in the given direction (linear interpolation)."""
    a, b = v[:-1], v[1:]
    hit = (a < level) & (b >= level) if rising else (a > level) & (b <= level)
    hit &= t[1:] > after
    idx = np.nonzero(hit)[0]
    if len(idx) == 0:
        raise ValueError("no crossing")
    j = idx[0]
    return float(t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j]))


def inverter_delay(rundir, corner):
    c = CORNERS[corner]
    vdd = c["vdd"]
    name = f"delay_{corner}"
    t_rise, t_fall, edge = 1e-9, 6e-9, 50e-12
    lines = header(f"minimum inverter delay, {corner}, {vdd} V", corner=c["mos"], temp=c["temp"])
    lines += [f"Vdd vdd 0 {vdd}",
              f"Vin in 0 pwl(0 0 {t_rise:g} 0 {t_rise + edge:g} {vdd} {t_fall:g} {vdd} "
              f"{t_fall + edge:g} 0)"]
    vecs = []
    for k, cl in enumerate(LOADS_FF, 1):
        # driver: a copy of the inverter, so the input edge is the inverter's own
        lines += [f"XDN{k} mid{k} in 0 0 sg13_lv_nmos w={INV_WN}u l={INV_L}u ng=1",
                  f"XDP{k} mid{k} in vdd vdd sg13_lv_pmos w={INV_WP}u l={INV_L}u ng=1",
                  f"XN{k} out{k} mid{k} 0 0 sg13_lv_nmos w={INV_WN}u l={INV_L}u ng=1",
                  f"XP{k} out{k} mid{k} vdd vdd sg13_lv_pmos w={INV_WP}u l={INV_L}u ng=1",
                  f"CL{k} out{k} 0 {cl}f"]
        vecs += [f"v(mid{k})", f"v(out{k})"]
    out = f"{name}.dat"
    lines += CONTROL_HEAD + ["save " + " ".join(vecs), "tran 2p 11n 0 5p",
                             f"wrdata {out} " + " ".join(vecs), ".endc", ".end", ""]
    (names, d), = run_deck(rundir, name, "\n".join(lines), [out])
    t = d[:, 0]
    rows = []
    for k, cl in enumerate(LOADS_FF):
        vin, vout = d[:, 1 + 2 * k], d[:, 2 + 2 * k]
        h = vdd / 2
        # mid falls after the first input edge (out rises), rises after the second (out falls)
        t_in_f = crossing(t, vin, h, rising=False)
        t_out_r = crossing(t, vout, h, rising=True, after=t_in_f - 1e-9)
        t_in_r = crossing(t, vin, h, rising=True, after=t_fall)
        t_out_f = crossing(t, vout, h, rising=False, after=t_in_r - 1e-9)
        tr = crossing(t, vout, 0.8 * vdd, True, t_in_f - 1e-9) - crossing(t, vout, 0.2 * vdd, True,
                                                                          t_in_f - 1e-9)
        tf = crossing(t, vout, 0.2 * vdd, False, t_in_r - 1e-9) - crossing(t, vout, 0.8 * vdd, False,
                                                                           t_in_r - 1e-9)
        tplh, tphl = t_out_r - t_in_f, t_out_f - t_in_r
        rows.append({"corner": corner, "vdd_V": vdd, "temp_C": c["temp"], "load_fF": cl,
                     "tpHL_ps": tphl * 1e12, "tpLH_ps": tplh * 1e12,
                     "tpd_ps": (tphl + tplh) / 2 * 1e12, "tr20_80_ps": tr * 1e12,
                     "tf80_20_ps": tf * 1e12})
    return rows


# ---------------------------------------------------------------- passives
def passives(rundir, pname):
    res, cap, temp = PASSIVES[pname]
    name = f"passives_{pname}"
    lines = header(f"rhigh and cap_cmim, {res} {cap} {temp} C", res=res, cap=cap, temp=temp)
    ivecs, cvecs = [], []
    for k, l in enumerate(RHIGH_L, 1):
        lines += [f"XR{k} r{k} 0 0 rhigh w={RHIGH_W:g}u l={l:g}u", f"VR{k} r{k} 0 {V_SEG}"]
        ivecs.append(f"i(vr{k})")
    for k, a in enumerate(CMIM_SIDES, 1):
        lines += [f"XC{k} c{k} 0 cap_cmim w={a:g}u l={a:g}u", f"VC{k} c{k} 0 dc 0 ac 1"]
        cvecs.append(f"i(vc{k})")
    out_r, out_c = f"{name}_r.dat", f"{name}_c.dat"
    lines += CONTROL_HEAD + ["op", f"wrdata {out_r} " + " ".join(ivecs),
                             "ac lin 1 1meg 1meg",
                             f"let cc = -imag({cvecs[0]})/(2*pi*frequency)"]
    for k in range(2, len(CMIM_SIDES) + 1):
        lines.append(f"let cc{k} = -imag({cvecs[k - 1]})/(2*pi*frequency)")
    lines += [f"wrdata {out_c} real(cc) " + " ".join(f"real(cc{k})" for k in
                                                      range(2, len(CMIM_SIDES) + 1)),
              ".endc", ".end", ""]
    (rn, rd), (cn, cd) = run_deck(rundir, name, "\n".join(lines), [out_r, out_c])
    r_ohm = [V_SEG / -rd[0, 1 + j] for j in range(len(RHIGH_L))]
    if rd.shape != (1, len(RHIGH_L) + 1) or cd.shape != (1, len(CMIM_SIDES) + 1):
        raise RuntimeError(f"{name}: unexpected columns {rn} {cn}")
    cvals = cd[0, 1:]
    rrows = [{"passives": pname, "res_lib": res, "temp_C": temp, "W_um": RHIGH_W, "L_um": l,
              "R_ohm": r} for l, r in zip(RHIGH_L, r_ohm)]
    crows = [{"passives": pname, "cap_lib": cap, "temp_C": temp, "side_um": a, "area_um2": a * a,
              "C_fF": float(cv) * 1e15} for a, cv in zip(CMIM_SIDES, cvals)]
    for r in rrows:
        if not 100 < r["R_ohm"] < 1e6:
            raise RuntimeError(f"{name}: implausible rhigh value {r}")
    for r in crows:
        if not 0.5 < r["C_fF"] / r["area_um2"] < 5:
            raise RuntimeError(f"{name}: implausible cap_cmim value {r}")
    return rrows, crows


def write_rows(path, rows):
    with path.open("w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})


def read_csv(path):
    """Rows of a CSV written here, numbers as floats."""
    with Path(path).open() as f:
        rows = list(csv.DictReader(f))
    for r in rows:
        for k, v in r.items():
            try:
                r[k] = float(v)
            except ValueError:
                pass
    return rows


# ---------------------------------------------------------------- mismatch check
MC_N, MC_SEED = 400, 1
# matched pairs, each drawn anew per sample: (name, device, W um, L um, |VGS| V); weak inversion,
# so the pair's offset ln(ID1/ID2)/(gm/ID) is its Vt mismatch with little current-factor part
MC_MOS = (("nmos_1x1", "nmos", 1.0, 1.0, 0.25), ("nmos_6x2", "nmos", 6.0, 2.0, 0.25),
          ("pmos_6x2", "pmos", 6.0, 2.0, 0.30))
MC_RHIGH = (3.0, 8.47)   # the ladder segment of doc/error-budget.md


def mismatch_check(rundir, n=MC_N, seed=MC_SEED):
    """Seeded Monte Carlo of matched pairs with the kit's mismatch sections (mos_tt_mismatch,
    res_typ_mismatch): the sigma of the pair offset and of one rhigh segment, measured."""
    m = pdk_models()
    name = "mismatch"
    lines = [f"* matched pairs, {n} samples, seed {seed} (generated by pyrac/tables.py)",
             f".lib {m / 'cornerMOSlv.lib'} mos_tt_mismatch",
             f".lib {m / 'cornerRES.lib'} res_typ_mismatch", ".temp 27"]
    for j, (nm, dev, w, l, vgs) in enumerate(MC_MOS):
        s = 1 if dev == "nmos" else -1
        lines += [f"Vg{j} g{j} 0 {s * vgs:g}",
                  f"X{2 * j + 1} a{j} g{j} 0 0 sg13_lv_{dev} w={w:g}u l={l:g}u ng=1",
                  f"X{2 * j + 2} b{j} g{j} 0 0 sg13_lv_{dev} w={w:g}u l={l:g}u ng=1",
                  f"Va{j} a{j} 0 {s * VDS:g}", f"Vb{j} b{j} 0 {s * VDS:g}"]
    w, l = MC_RHIGH
    lines += [f"XRA ra 0 0 rhigh w={w:g}u l={l:g}u", f"XRB rb 0 0 rhigh w={w:g}u l={l:g}u",
              f"VRA ra 0 {V_SEG}", f"VRB rb 0 {V_SEG}"]
    lines += [".control", "set numdgt=10", "let mck = 0", f"setseed {seed}", f"while mck < {n}",
              "  mc_source", "  op"]
    echo = ["MC", "$&mck"]
    for j, (nm, dev, *_rest) in enumerate(MC_MOS):
        ia, ib = f"abs(i(va{j}))", f"abs(i(vb{j}))"
        lines.append(f"  let mcos{j} = (ln({ia}) - ln({ib}))/(abs(@n.x{2 * j + 1}.nsg13_lv_{dev}[gm])/{ia})")
        echo.append(f"$&mcos{j}")
    lines += [f"  let mcra = {V_SEG}/abs(i(vra))", f"  let mcrb = {V_SEG}/abs(i(vrb))"]
    echo += ["$&mcra", "$&mcrb"]
    lines += ["  echo " + " ".join(echo), "  destroy all", "  let mck = mck + 1", "end", ".endc",
              ".end", ""]
    run_deck(rundir, name, "\n".join(lines), [])
    rows = [ln.split()[1:] for ln in (rundir / f"{name}.log").read_text().splitlines()
            if ln.startswith("MC ")]
    d = np.array(rows, dtype=float)
    if d.shape != (n, 2 + len(MC_MOS) + 1):
        raise RuntimeError(f"{name}: {d.shape[0]} samples of {n}")
    out = []
    for j, (nm, dev, w_, l_, vgs) in enumerate(MC_MOS):
        out.append({"item": f"sg13_lv_{nm} pair offset", "W_um": w_, "L_um": l_, "bias": f"|VGS| {vgs} V",
                    "samples": n, "seed": seed, "mean": float(np.mean(d[:, 1 + j])),
                    "sigma": float(np.std(d[:, 1 + j], ddof=1)), "unit": "V"})
    ra, rb = d[:, -2], d[:, -1]
    out.append({"item": "rhigh segment, one device", "W_um": w, "L_um": l, "bias": f"{V_SEG} V",
                "samples": n, "seed": seed, "mean": float(np.mean(np.r_[ra, rb])),
                "sigma": float(np.std(np.log(ra / rb), ddof=1) / np.sqrt(2)), "unit": "ohm; sigma relative"})
    return out


# ---------------------------------------------------------------- main
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=str(Path(__file__).resolve().parents[1] / "build" / "tables"))
    args = ap.parse_args(argv)
    out = Path(args.out)
    rundir = out / "run"
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("gmid_*.csv"):
        old.unlink()
    summ = [f"PYRAC sizing tables, generated by pyrac/tables.py (python -m pyrac.tables); "
            f"kit models {pdk_models()}; ngspice batch, one thread, run folder {rundir}.", ""]

    # gm/ID sweeps and thresholds
    vt_rows = []
    sweeps = {}
    plan = [("nmos", cn, vsb) for cn in CORNERS for vsb in VSB_NMOS] + \
           [("pmos", cn, 0.0) for cn in CORNERS]
    for dev, cn, vsb in plan:
        sw = mos_sweep(rundir, dev, cn, vsb)
        sweeps[(dev, cn, vsb)] = sw
        write_gmid(out / f"gmid_{dev}_{cn}.csv", dev, cn, vsb, sw)
        for l, r in sw.items():
            v = vt_cc(r["vgs"], r["id"], W_UM, l)
            # numerical check of PSP's gm against dID/dVGS where the device conducts
            g_num = np.gradient(r["id"], r["vgs"])
            m = (r["id"] > 1e-8) & (r["vgs"] > 0.05) & (r["vgs"] < VGS_MAX - 0.05)
            dev_gm = float(np.max(np.abs(g_num[m] / r["gm"][m] - 1)))
            vt_rows.append({"device": f"sg13_lv_{dev}", "corner": cn,
                            "temp_C": CORNERS[cn]["temp"], "W_um": W_UM, "L_um": l, "VSB_V": vsb,
                            "VDS_V": VDS, "Vt_cc_V": v, "vth_psp_V": at(v, r["vgs"], r["vth"]),
                            "gmID_max": float(np.max(r["gm"] / r["id"])),
                            "gm_num_dev": dev_gm})
    write_rows(out / "vt.csv", vt_rows)

    summ.append(f"Threshold, constant-current method: |VGS| at |ID| = {I_CC * 1e9:g} nA x W/L, "
                f"|VDS| = {VDS} V, W = {W_UM:g} um (PSP's vth op value beside it):")
    summ.append(f"  {'device':13s} {'corner':6s} {'VSB V':>5s}  " +
                "".join(f"{'L=' + format(l, 'g'):>8s}" for l in LS_UM))
    for dev, cn, vsb in plan:
        rr = [r for r in vt_rows if r["device"] == f"sg13_lv_{dev}" and r["corner"] == cn
              and r["VSB_V"] == vsb]
        summ.append(f"  sg13_lv_{dev:5s} {cn:6s} {vsb:5.2f}  " +
                    "".join(f"{r['Vt_cc_V']:8.3f}" for r in rr) + "   constant current")
        summ.append(f"  {'':13s} {'':6s} {'':5s}  " +
                    "".join(f"{r['vth_psp_V']:8.3f}" for r in rr) + "   PSP vth")
    worst = max(r["gm_num_dev"] for r in vt_rows)
    summ.append(f"  PSP's gm against dID/dVGS of the sweep (ID > 10 nA): largest deviation "
                f"{worst * 100:.1f} %")
    summ.append("")

    summ.append(f"ID/W (A/um) at a given gm/ID, tt 27 C, |VDS| = {VDS} V, VSB = 0 "
                "(interpolated on the strong-inversion side of the gm/ID peak):")
    targets = (5, 10, 15, 20)
    summ.append(f"  {'device':14s} {'L um':>5s} " + " ".join(f"gm/ID={g:<3d}  " for g in targets)
                + "  max gm/ID")
    for dev in ("nmos", "pmos"):
        for l, r in sweeps[(dev, "tt", 0.0)].items():
            gi = r["gm"] / r["id"]
            j0 = int(np.argmax(gi))
            cells = []
            for g in targets:
                seg_g, seg_i = gi[j0:][::-1], r["id"][j0:][::-1] / W_UM   # increasing gm/ID
                cells.append(f"{np.interp(g, seg_g, seg_i):.3e}" if g <= gi[j0] else "    -    ")
            summ.append(f"  sg13_lv_{dev:5s} {l:5g} " + "  ".join(cells) + f"  {gi[j0]:.1f}")
    summ.append("")

    # the pair at tap 1
    g_rows = []
    summ.append(f"NMOS input pair at tap 1: gate {GATE_TAP1} V, body 0, VDS {VDS} V, W {W_UM:g} um "
                "(PYRAC design review, 'Suspected, not confirmed'):")
    for cn in CORNERS:
        g = gate058(rundir, cn)
        for l, r in g.items():
            for j, vs in enumerate(r["vs"]):
                g_rows.append({"corner": cn, "temp_C": CORNERS[cn]["temp"], "L_um": l,
                               "VS_V": round(float(vs), 4), "VGS_V": round(GATE_TAP1 - vs, 4),
                               "ID_A": r["id"][j], "gm_ID_1_per_V": r["gm"][j] / r["id"][j],
                               "ID_W_A_per_um": r["id"][j] / W_UM, "vth_psp_V": r["vth"][j]})
        write_rows(out / f"gate058_{cn}.csv", [x for x in g_rows if x["corner"] == cn])
        for l, r in g.items():
            vt0 = [x for x in vt_rows if x["device"] == "sg13_lv_nmos" and x["corner"] == cn
                   and x["L_um"] == l]
            vts = {x["VSB_V"]: x["Vt_cc_V"] for x in vt0}
            cells = []
            for vs in (0.1, 0.15, 0.2):
                gmid = at(vs, r["vs"], r["gm"] / r["id"])
                idw = at(vs, r["vs"], r["id"]) / W_UM
                cells.append(f"VS={vs:.2f}: gm/ID {gmid:4.1f}, ID/W {idw:.2e}")
            summ.append(f"  {cn} {CORNERS[cn]['temp']:>2d} C L={l:<4g} Vt(VSB=0) {vts[0.0]:.3f}, "
                        f"Vt(VSB=0.15) {vts[0.15]:.3f}; " + "; ".join(cells))
    summ.append("")

    # inversion capacitance
    c_rows = []
    for dev in ("nmos", "pmos"):
        c = cinv(rundir, dev)
        for j in range(len(c["vgs"])):
            c_rows.append({"device": f"sg13_lv_{dev}", "corner": "tt", "temp_C": 27,
                           "W_um": W_UM, "L_um": c["l_um"], "VDS_V": 0.0,
                           "VGS_V": round(float(c["vgs"][j]), 4),
                           "Cinv_fF_per_um2": c["cinv_fF_um2"][j],
                           "Ctot_fF_per_um2": c["ctot_fF_um2"][j],
                           "Weff_um": c["weff_um"][j], "Leff_um": c["leff_um"][j]})
        summ.append(f"Gate capacitance of sg13_lv_{dev}, tt, VDS 0, L {c['l_um']:g} um: intrinsic "
                    f"Cgg/(Weff Leff) {at(1.2, c['vgs'], c['cinv_fF_um2']):.2f} fF/um2 at |VGS| 1.2 V, "
                    f"{at(0.6, c['vgs'], c['cinv_fF_um2']):.2f} at 0.6 V; with overlaps, per drawn "
                    f"area {at(1.2, c['vgs'], c['ctot_fF_um2']):.2f} fF/um2 at 1.2 V")
    write_rows(out / "cinv.csv", c_rows)
    c_op, c_ac, l_chk, v_chk = cgg_check(rundir)
    summ.append(f"Check of the op capacitances, sg13_lv_nmos W {W_UM:g} um L {l_chk:g} um, VGS {v_chk} V, "
                f"VDS {VDS} V: cgg + cgsol + cgdol = {c_op * 1e15:.3f} fF, .ac at 1 MHz "
                f"{c_ac * 1e15:.3f} fF ({(c_op / c_ac - 1) * 100:+.1f} %)")
    if abs(c_op / c_ac - 1) > 0.05:
        raise RuntimeError("operating-point gate capacitance disagrees with .ac by more than 5 %")
    summ.append("")

    # delay
    d_rows = []
    for cn in CORNERS:
        d_rows += inverter_delay(rundir, cn)
    write_rows(out / "delay.csv", d_rows)
    summ.append(f"Minimum inverter (NMOS {INV_WN} um, PMOS {INV_WP} um, L {INV_L} um), driven by a "
                "copy of itself; tpd = (tpHL + tpLH)/2 in ps, 50 % to 50 %:")
    summ.append("  load fF  " + "  ".join(f"{cn} {CORNERS[cn]['vdd']} V {CORNERS[cn]['temp']} C"
                                         for cn in CORNERS))
    for cl in LOADS_FF:
        cells = [f"{next(r['tpd_ps'] for r in d_rows if r['corner'] == cn and r['load_fF'] == cl):14.1f}"
                 for cn in CORNERS]
        summ.append(f"  {cl:7d}  " + "  ".join(cells))
    summ.append("")

    # passives
    r_rows, cm_rows = [], []
    for pn in PASSIVES:
        rr, cc = passives(rundir, pn)
        r_rows += rr
        cm_rows += cc
    write_rows(out / "rhigh.csv", r_rows)
    write_rows(out / "cmim.csv", cm_rows)
    summ.append(f"rhigh W {RHIGH_W:g} um, {V_SEG * 1e3:g} mV across, R in ohm:")
    summ.append("  L um    " + "  ".join(f"{pn:>9s}" for pn in PASSIVES))
    for l in RHIGH_L:
        summ.append(f"  {l:<6g}  " + "  ".join(
            f"{next(r['R_ohm'] for r in r_rows if r['passives'] == pn and r['L_um'] == l):9.1f}"
            for pn in PASSIVES))
    summ.append("cap_cmim, square, C in fF (.ac at 1 MHz):")
    summ.append("  side um " + "  ".join(f"{pn:>9s}" for pn in PASSIVES))
    for a in CMIM_SIDES:
        summ.append(f"  {a:<6g}  " + "  ".join(
            f"{next(r['C_fF'] for r in cm_rows if r['passives'] == pn and r['side_um'] == a):9.1f}"
            for pn in PASSIVES))
    mc = mismatch_check(rundir)
    write_rows(out / "mismatch.csv", mc)
    summ.append(f"Mismatch, seeded Monte Carlo ({MC_N} samples, seed {MC_SEED}, mos_tt_mismatch, "
                "res_typ_mismatch):")
    for r in mc:
        if r["unit"] == "V":
            summ.append(f"  {r['item']:28s} W {r['W_um']:g} L {r['L_um']:g} um: sigma "
                        f"{r['sigma'] * 1e3:.3f} mV (mean {r['mean'] * 1e3:+.3f} mV)")
        else:
            summ.append(f"  {r['item']:28s} W {r['W_um']:g} L {r['L_um']:g} um: sigma "
                        f"{r['sigma'] * 100:.3f} % (mean {r['mean']:.1f} ohm)")
    text = "\n".join(summ) + "\n"
    (out / "summary.txt").write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
