"""Block runs of the PYRAC slice for the converter model.

The slices come from the netlists that the sign-off tool gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).
ngspice runs as one session in pipe mode, so each slice keeps its mismatch draw from the first
transient to the last while Python moves the sources between transients. Times are from the bench
clock's rising edge at its midpoint, the instant that stands for the converter's sampling edge.
"""

import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from pyrac import measure

N = 15                  # comparators, taps 1..15
PER_TAP = 3             # slices a tap voltage in the slice block
SLICES = N * PER_TAP    # 45
GROUP = N               # slices a clock buffer, one at each tap voltage, as in the converter

# bench clock: source edge at T_SRC, 1 ns rise; times below are from its midpoint T_EDGE
T_SRC = 5e-9
T_RISE = 1e-9
T_EDGE = T_SRC + T_RISE / 2
T_EVAL_END = 60e-9      # a trial's transient ends this long after the edge
T_MAX_STEP = 2e-9

OFFSET_BRACKET_V = 16e-3    # trip - tap searched in +-16 mV
OFFSET_STEPS = 6            # 0.5 mV final bracket
STEP_V = 3e-3               # aperture: vin steps from trip - 3 mV to trip + 3 mV
STEP_RISE = 0.2e-9
APERTURE_BRACKET_S = (0.0, 16e-9)
APERTURE_STEPS = 4          # 1 ns final bracket, the three slices of a tap staggered by 1/3 ns
Q_STEP_S = 0.25e-9          # charge time grid, from Q_START_S after the edge to past every t_ap
Q_START_S = -0.5e-9
OD_REF_V = 1e-3             # decision fit: t = t0 + tau ln(OD_REF_V / |overdrive|)
OD_FIT_RANGE_V = (1e-3, 12e-3)   # the trip point is known to 0.25 mV

# the converter's loads: the encoder's input on each t (benches/encoder_cosim.inc), the ck wiring
# that fifteen extracted slices do not carry (the drawn array's extraction: 165 fF on ck over
# seventeen pitches, about 10 fF in each extracted slice)
C_ENC = 42e-15
C_CK_BUS = 11e-15
# a slice's clock and loads in the converter, for the slice alone (needs .param vdd, rsrc; clk_s)
SLICE_IN_ARRAY = Path(__file__).resolve().parent.parent / "benches" / "slice_in_array.inc"

ERROR_LINE = re.compile(r"(?i)\berror\b|timestep too small|singular matrix|aborted|"
                        r"no such vector|not available|not found|can't find|unknown|cannot|failed|fatal")


class BlockRunError(RuntimeError):
    """A block run that could not give its figure."""


# ---------------------------------------------------------------------------
# ngspice session

class Session:
    """ngspice in pipe mode on one deck: commands in, output logged and checked for errors."""

    def __init__(self, deck, log):
        self.deck = Path(deck)
        self.log = open(log, "w")
        self.count = 0
        self.proc = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.deck.parent,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.cmd("echo loaded")

    def cmd(self, *lines):
        """Send lines; return their output. Raise on any error line or if ngspice ends."""
        self.count += 1
        mark = f"@@{self.count}@@"
        self.proc.stdin.write("\n".join(lines) + f"\necho {mark}\n")
        self.proc.stdin.flush()
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.flush()
                raise BlockRunError(f"ngspice ended during: {lines[0][:80]} (log {self.log.name})")
            self.log.write(line)
            if line.strip() == mark:
                break
            out.append(line)
        bad = [x.strip() for x in out if ERROR_LINE.search(x) and "->" not in x]
        if bad:
            self.log.flush()
            raise BlockRunError(f"ngspice: {bad[0]} (during {lines[0][:60]}; log {self.log.name})")
        return out

    def tran(self, stop, raw):
        """One transient from a fresh operating point, written to raw; returns the plot."""
        path = self.deck.parent / raw
        if path.exists():
            path.unlink()
        self.cmd(f"tran 0.1n {stop:.6g} 0 {T_MAX_STEP:.6g}")
        self.cmd(f"write {raw}", "destroy all")
        if not path.exists():
            raise BlockRunError(f"transient wrote no {raw}")
        return measure.read_raw(path, "Transient Analysis")

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=30)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.proc.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def _vec(plot, name):
    try:
        v = measure.vector(plot, name)
    except KeyError as e:
        raise BlockRunError(str(e)) from None
    v = np.real(v)
    if not np.all(np.isfinite(v)):
        raise BlockRunError(f"{name}: not finite")
    return v


def inner_names(netlist):
    """How the slice's comparator nets are named from outside: flat extracted (xcmp_la) or the
    schematic's hierarchy (xcmp.la). Raises when neither is in the netlist."""
    text = Path(netlist).read_text()
    if re.search(r"(?im)^\s*\.subckt\s+pyrac_comparator\b", text):
        return {n: f"xcmp.{n}" for n in ("la", "lb", "xa", "xb")}
    if re.search(r"\bxcmp_la\b", text):
        return {n: f"xcmp_{n}" for n in ("la", "lb", "xa", "xb")}
    raise BlockRunError(f"{netlist}: neither pyrac_comparator nor the extracted xcmp_la net")


# ---------------------------------------------------------------------------
# slice block: 45 slices in one netlist

def slice_taps():
    """Tap index 1..15 of each of the 45 slices: slice j at tap j mod 15 + 1."""
    return np.arange(SLICES) % N + 1


def block_deck(path, header, netlist, vdd, refp, refn, rsrc, reltol):
    lsb = (refp - refn) / 16
    k = slice_taps()
    lines = [
        "* PYRAC model block run: 45 slices side by side, each its own mismatch draw and stiff sources",
        f".include {header}",
        f".include {netlist}",
        # a looser reltol than the configuration's, for the run time (its effect: doc/design-notes.md)
        f".options reltol={reltol:g}",
        f"Vdd vdd 0 {vdd:.6g}",
        f"Vck clk_s 0 pulse(0 {vdd:.6g} {T_SRC:.6g} {T_RISE:.6g} {T_RISE:.6g} 1u 2u)",
    ]
    for g in range(SLICES // GROUP):
        lines += [f"Rck{g} clk_s clk{g} {rsrc:.6g}",
                  f"Xbuf{g} clk{g} ck{g} ckb{g} vdd 0 pyrac_clkbuf",
                  f"Cbus{g} ck{g} 0 {C_CK_BUS:.6g}"]
    for j in range(SLICES):
        vt = refn + k[j] * lsb
        lines += [f"Vtap{j} tap{j} 0 {vt:.9g}",
                  f"Vlo{j} lo{j} 0 {vt - lsb:.9g}",
                  f"Vin{j} vin{j} 0 pwl(0 {vt:.9g} 1e-9 {vt:.9g} 2e-9 {vt:.9g})",
                  f"X{j} vin{j} lo{j} tap{j} ck{j // GROUP} t{j} tb{j} vdd 0 pyrac_slice",
                  f"Cenc{j} t{j} 0 {C_ENC:.6g}"]
    Path(path).write_text("\n".join(lines) + "\n.end\n")


def block_saves(names):
    s = ["v(vdd)"] + [f"v(ck{g})" for g in range(SLICES // GROUP)]
    for j in range(SLICES):
        s += [f"v(x{j}.outp)", f"v(x{j}.outn)", f"v(x{j}.{names['la']})", f"v(x{j}.{names['lb']})",
              f"i(vtap{j})", f"i(vin{j})", f"i(vlo{j})"]
    return s


class Block:
    """The 45-slice block in one ngspice session."""

    def __init__(self, work_dir, header, netlist, vdd, refp, refn, rsrc, reltol=1e-3):
        self.dir = Path(work_dir)
        self.vdd, self.refp, self.refn, self.rsrc = vdd, refp, refn, rsrc
        self.lsb = (refp - refn) / 16
        self.k = slice_taps()
        self.tap_v = refn + self.k * self.lsb
        self.names = inner_names(netlist)
        deck = self.dir / "model_block.sp"
        block_deck(deck, header, netlist, vdd, refp, refn, rsrc, reltol)
        self.s = Session(deck, self.dir / "model_block.log")
        self.s.cmd("save " + " ".join(block_saves(self.names)))
        self.runs = 0

    def close(self):
        self.s.close()

    def set_vin(self, before, after=None, t_step=None):
        """vin of each slice: before, stepping to after at t_step (absolute time), else constant."""
        after = before if after is None else after
        for j in range(SLICES):
            if t_step is None:
                pts = f"0 {before[j]:.9g} 1e-9 {before[j]:.9g} 2e-9 {before[j]:.9g}"
            else:
                t1 = t_step[j] - STEP_RISE / 2
                pts = f"0 {before[j]:.9g} {t1:.9g} {before[j]:.9g} {t1 + STEP_RISE:.9g} {after[j]:.9g}"
            self.s.cmd(f"alter @vin{j}[pwl] = [ {pts} ]")

    def transient(self, stop):
        self.runs += 1
        return self.s.tran(stop, f"model_block_{self.runs}.raw")

    def segments(self):
        """Each slice's segment resistance at the operating point: (tap - tap_lo) / I(tap_lo)."""
        self.s.cmd("op")
        out = self.s.cmd("print " + " ".join(f"i(vlo{j})" for j in range(SLICES)))
        cur = _printed(out, [f"i(vlo{j})" for j in range(SLICES)])
        self.s.cmd("destroy all")
        # the tap_lo source sinks the segment's current: i(vlo) > 0 flows into its + terminal
        if np.any(cur <= 0):
            raise BlockRunError("a segment carries no current from tap to tap_lo")
        return self.lsb / cur

    # -- decisions ----------------------------------------------------------

    def edges(self, plot):
        """Each slice's ck rising through vdd/2 (absolute time)."""
        t = _vec(plot, "time")
        vdd = _vec(plot, "v(vdd)")[0]
        out = []
        for g in range(SLICES // GROUP):
            ck = _vec(plot, f"v(ck{g})")
            out.append(_crossing(t, ck, vdd / 2, rising=True, name=f"ck{g}"))
        return np.repeat(out, GROUP)

    def decisions(self, plot):
        """Each slice's decision (1: vin above its trip point, outp won) and the time from its ck
        edge to the winning output at vdd/2 (NaN when neither output rose within the run; the
        decision is then read from the latch nodes, la below lb meaning outp wins)."""
        t = _vec(plot, "time")
        vdd = _vec(plot, "v(vdd)")[0]
        tck = self.edges(plot)
        dec = np.zeros(SLICES, dtype=int)
        tdec = np.full(SLICES, np.nan)
        for j in range(SLICES):
            outp, outn = _vec(plot, f"v(x{j}.outp)"), _vec(plot, f"v(x{j}.outn)")
            up = _crossing(t, outp, vdd / 2, rising=True, after=tck[j])
            dn = _crossing(t, outn, vdd / 2, rising=True, after=tck[j])
            if not (np.isnan(up) or np.isnan(dn)):
                raise BlockRunError(f"slice {j}: both outputs rose (hold latch set and reset)")
            if not np.isnan(up):
                dec[j], tdec[j] = 1, up - tck[j]
            elif not np.isnan(dn):
                dec[j], tdec[j] = 0, dn - tck[j]
            else:
                la = _vec(plot, f"v(x{j}.{self.names['la']})")[-1]
                lb = _vec(plot, f"v(x{j}.{self.names['lb']})")[-1]
                if la == lb:
                    raise BlockRunError(f"slice {j}: latch nodes equal at the end of the run")
                dec[j] = int(la < lb)
        return dec, tdec

    # -- offsets ------------------------------------------------------------

    def bisect_trips(self):
        """Trip points of the 45 slices: vin - tap bisected in parallel from +-OFFSET_BRACKET_V,
        OFFSET_STEPS transients. Returns trips [45] (V) and the trials (vin [45], decision [45],
        decision time [45], plot) for the decision fit and the charge at the trip point."""
        lo = np.full(SLICES, -OFFSET_BRACKET_V)
        hi = np.full(SLICES, OFFSET_BRACKET_V)
        trials = []
        for _ in range(OFFSET_STEPS):
            mid = (lo + hi) / 2
            vin = self.tap_v + mid
            self.set_vin(vin)
            plot = self.transient(T_EDGE + T_EVAL_END)
            dec, tdec = self.decisions(plot)
            trials.append((vin, dec, tdec, plot))
            hi = np.where(dec == 1, mid, hi)
            lo = np.where(dec == 1, lo, mid)
        edge = (lo == -OFFSET_BRACKET_V) | (hi == OFFSET_BRACKET_V)
        if np.any(edge):
            raise BlockRunError(f"trip point outside tap +-{OFFSET_BRACKET_V * 1e3:g} mV for slices "
                                f"{np.flatnonzero(edge).tolist()}")
        return self.tap_v + (lo + hi) / 2, trials

    # -- aperture -----------------------------------------------------------

    def bisect_apertures(self, trips):
        """Sampling instant of each slice: vin steps from trip - STEP_V to trip + STEP_V at d after
        the bench clock's edge; a step before the aperture makes the comparator decide 1. d is
        bisected in APERTURE_BRACKET_S, APERTURE_STEPS transients; the brackets of a tap's three
        slices start a third of the final step apart, so their mean resolves a third of it.
        Returns t_ap [45] (s)."""
        final = (APERTURE_BRACKET_S[1] - APERTURE_BRACKET_S[0]) / 2**APERTURE_STEPS
        shift = (np.arange(SLICES) // GROUP) * final / PER_TAP
        lo0, hi0 = APERTURE_BRACKET_S[0] - shift, APERTURE_BRACKET_S[1] - shift
        lo, hi = lo0.copy(), hi0.copy()
        for _ in range(APERTURE_STEPS):
            mid = (lo + hi) / 2
            self.set_vin(trips - STEP_V, trips + STEP_V, T_EDGE + mid)
            dec, _ = self.decisions(self.transient(T_EDGE + T_EVAL_END))
            lo = np.where(dec == 1, mid, lo)
            hi = np.where(dec == 1, hi, mid)
        edge = (lo == lo0) | (hi == hi0)
        if np.any(edge):
            raise BlockRunError(f"aperture outside the bracket {APERTURE_BRACKET_S} s for slices "
                                f"{np.flatnonzero(edge).tolist()}")
        return (lo + hi) / 2

    # -- gate charge --------------------------------------------------------

    def charges(self, plot, q_grid):
        """Charge drawn from each tap source and each vin source since T_EDGE + q_grid[0], on
        q_grid (C, [45, len(q_grid)] each): q(t) = -integral (i - i_before) dt, with ngspice's
        source current positive into its + terminal, so a charge drawn by the gates is positive."""
        t = _vec(plot, "time")
        grid = T_EDGE + q_grid
        if grid[-1] > t[-1]:
            raise BlockRunError("transient shorter than the charge grid")
        q_tap = np.empty((SLICES, grid.size))
        q_vin = np.empty((SLICES, grid.size))
        for j in range(SLICES):
            for name, q in ((f"i(vtap{j})", q_tap), (f"i(vin{j})", q_vin)):
                i = _vec(plot, name)
                i0 = np.interp(grid[0], t, i)
                q[j] = -_cumulative(t, i - i0, grid)
        return q_tap, q_vin

    def charge_runs(self, q_grid):
        """Charges with vin held away from each slice's tap, at every delta of delta_grid(k), in
        as few transients as the three slices a tap take them, each transient ending at the grid's
        end. Returns a list of (tap index k, delta in LSB, q_tap [grid], q_vin [grid])."""
        todo = {k: list(delta_grid(k)) for k in range(1, N + 1)}
        out = []
        while any(todo.values()):
            delta = np.zeros(SLICES)
            used = np.zeros(SLICES, bool)
            for j in range(SLICES):
                if todo[self.k[j]]:
                    delta[j] = todo[self.k[j]].pop(0)
                    used[j] = True
            self.set_vin(self.tap_v + delta * self.lsb)
            plot = self.transient(T_EDGE + q_grid[-1] + 0.5e-9)
            q_tap, q_vin = self.charges(plot, q_grid)
            out += [(int(self.k[j]), int(delta[j]), q_tap[j], q_vin[j])
                    for j in range(SLICES) if used[j]]
        return out


def delta_grid(k):
    """vin - tap k in LSB at which the charge runs hold comparator k: both ends of the scale
    (vin at tap 1 and at tap 15) and +-1, +-3 LSB inside it; 0 is the trip point itself."""
    ends = {1 - k, N - k}
    near = {d for d in (-3, -1, 1, 3) if 1 - k < d < N - k}
    return sorted((ends | near) - {0})


def _printed(out, names):
    """Values of 'name = value' lines printed by ngspice, in the order of names; a name missing,
    or printed with a value that is no finite number, raises."""
    found = {}
    for line in out:
        m = re.match(r"\s*(\S+)\s*=\s*(.*?)\s*$", line)
        if m:
            found[m.group(1).lower()] = m.group(2)
    values = []
    for n in names:
        text = found.get(n.lower())
        if text is None:
            raise BlockRunError(f"ngspice printed no {n}")
        try:
            v = float(text)
        except ValueError:
            raise BlockRunError(f"ngspice printed {n} = {text!r}, no number") from None
        if not math.isfinite(v):
            raise BlockRunError(f"ngspice printed {n} = {text!r}")
        values.append(v)
    return np.array(values)


def _crossing(t, v, level, rising, after=None, name=None):
    """First time after `after` that v crosses level in the given direction (linear
    interpolation); NaN when it does not, or raise if a name is given."""
    start = 0 if after is None else np.searchsorted(t, after)
    s = v[start:] - level
    idx = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0)) if rising else \
        np.flatnonzero((s[:-1] > 0) & (s[1:] <= 0))
    if idx.size == 0:
        if name:
            raise BlockRunError(f"{name} never crosses {level:.4g} V")
        return np.nan
    i = start + idx[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _cumulative(t, y, grid):
    """Integral of y(t) from grid[0] to each grid instant (trapezoids on t and the grid)."""
    tt = np.union1d(t[(t > grid[0]) & (t < grid[-1])], grid)
    yy = np.interp(tt, t, y)
    c = np.concatenate([[0.0], np.cumsum((yy[1:] + yy[:-1]) / 2 * np.diff(tt))])
    return np.interp(grid, tt, c)


# ---------------------------------------------------------------------------
# figures from the slice block

def decision_fit(trials, trips, k):
    """Decision time against overdrive from the bisection's trials, one tau for all taps and one
    t0 a tap:  t_dec = t0_k + tau ln(OD_REF_V / |overdrive|), overdrive = vin - trip.
    Trials with |overdrive| inside OD_FIT_RANGE_V and a rising output are used. Returns
    (t0 [15] s, tau s, points used)."""
    rows, y, taps = [], [], []
    for vin, _, tdec, _ in trials:
        od = np.abs(vin - trips)
        use = (od >= OD_FIT_RANGE_V[0]) & (od <= OD_FIT_RANGE_V[1]) & np.isfinite(tdec)
        for j in np.flatnonzero(use):
            rows.append(np.log(OD_REF_V / od[j]))
            y.append(tdec[j])
            taps.append(k[j])
    taps = np.array(taps)
    if any(np.count_nonzero(taps == kk) < 3 for kk in range(1, N + 1)):
        raise BlockRunError("decision fit: fewer than three timed trials at some tap")
    a = np.zeros((len(y), N + 1))
    a[np.arange(len(y)), taps - 1] = 1.0
    a[:, N] = rows
    sol, *_ = np.linalg.lstsq(a, np.array(y), rcond=None)
    t0, tau = sol[:N], sol[N]
    if not (tau > 0 and np.all(t0 > 0)):
        raise BlockRunError(f"decision fit not physical: tau {tau:.3g} s, t0 {t0.min():.3g} s")
    return t0, float(tau), len(y)


def per_tap(values, k):
    """Mean over the slices at each tap, [15]."""
    return np.array([np.mean(values[k == kk], axis=0) for kk in range(1, N + 1)])


def charge_tables(k, q_diag, runs):
    """For each tap k: the deltas (vin - tap, LSB, 0 included) and the charges drawn from the tap
    and from the vin side there, on the time grid: a list of 15 (deltas [n], q_tap [n, grid],
    q_vin [n, grid]). Delta 0 is the mean of the three slices' last bisection trial."""
    q_tap0, q_vin0 = per_tap(q_diag[0], k), per_tap(q_diag[1], k)
    tables = []
    for kk in range(1, N + 1):
        pts = {0: (q_tap0[kk - 1], q_vin0[kk - 1])}
        for tap, d, qt, qv in runs:
            if tap == kk:
                pts[d] = (qt, qv)
        missing = set(delta_grid(kk)) - set(pts)
        if missing:
            raise BlockRunError(f"charge run at tap {kk} lacks deltas {sorted(missing)}")
        ds = sorted(pts)
        tables.append((np.array(ds, float), np.array([pts[d][0] for d in ds]),
                       np.array([pts[d][1] for d in ds])))
    return tables


def segment_fit(tap_v, lsb, r):
    """Segment resistance against its middle voltage (a line, rhigh's voltage coefficient) and the
    relative sigma of the residuals, each slice's own draw. Returns (coefficients, sigma_r)."""
    v_mid = tap_v - lsb / 2
    coef = np.polyfit(v_mid, r, 1)
    res = r - np.polyval(coef, v_mid)
    return coef, float(np.sqrt(np.sum(res**2) / (r.size - 2)) / np.mean(r))


# ---------------------------------------------------------------------------
# one slice alone: capacitance at the tap and at vin, comparator noise

def alone_deck(path, header, netlist, names, vdd, refp, refn):
    """Slice at tap 15 between its own segment and the next slice's (whose comparator rests in
    precharge on its own clock), as in the ladder; vin from an ideal source; the clock and loads
    of the slice benches. Hold sources on the comparator's inner nets (open at 1 Gohm) give the
    noise bench's integration-phase operating point when shorted; CCVSs turn the pair's drain
    currents into the noise output."""
    lsb = (refp - refn) / 16
    vt = refn + 15 * lsb
    x = {n: f"xdut.{names[n]}" for n in names}
    lines = [
        "* PYRAC model: one slice alone, capacitance at tap and vin, and the comparator's noise",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd:.6g}",
        f"Vlo tap_lo 0 {vt - lsb:.9g}",
        f"Vhi tap_hi 0 {vt + lsb:.9g}",
        "Vckup ckup 0 0",
        "Xup vinup tap tap_hi ckup tup tbup vdd 0 pyrac_slice",
        f"Vinup vinup 0 {vt:.9g}",
        f"Vin vin 0 dc {vt + 1e-3:.9g} ac 0",
        "Itap 0 tap dc 0 ac 0",
        f"Vck clk_s 0 pulse(0 {vdd:.6g} 100n 1n 1n 100n 1u)",
        f".include {SLICE_IN_ARRAY}",
        "Xdut vin tap_lo tap ck t tb vdd 0 pyrac_slice",
        f"Vla {x['la']} hla {vdd:.6g}", "Rla hla 0 1e9",
        f"Vlb {x['lb']} hlb {vdd:.6g}", "Rlb hlb 0 1e9",
        f"Vxa {x['xa']} hxa {vdd - 0.1:.6g}", "Rxa hxa 0 1e9",
        f"Vxb {x['xb']} hxb {vdd - 0.1:.6g}", "Rxb hxb 0 1e9",
        "Hxa ixa 0 Vxa 1e4",
        "Hxb ixb 0 Vxb 1e4",
    ]
    Path(path).write_text("\n".join(lines) + "\n.end\n")


def slice_alone(work_dir, header, netlist, vdd, refp, refn, f_ac=1e6):
    """c_tap_f, c_vin_f: the imaginary part of the node admittance over omega at f_ac, the
    comparator in precharge (every other node held or ground at ac). sigma_n_v: the noise
    bench's estimate, integrated from 1 kHz to 1/(2 t_int), t_int from ck at vdd/2 to the falling
    latch node at vdd/2 at 1 mV overdrive."""
    work_dir = Path(work_dir)
    names = inner_names(netlist)
    deck = work_dir / "model_alone.sp"
    alone_deck(deck, header, netlist, names, vdd, refp, refn)
    out = {}
    with Session(deck, work_dir / "model_alone.log") as s:
        w = 2 * np.pi * f_ac
        s.cmd("alter @itap[acmag] = 1")
        s.cmd(f"ac lin 1 {f_ac:g} {f_ac:g}")
        v = _printed_complex(s.cmd("print v(tap)"), "v(tap)")
        out["c_tap_f"] = float(np.imag(1 / v) / w)       # 1/Z = G + j w C, 1 A into the tap
        s.cmd("destroy all", "alter @itap[acmag] = 0", "alter @vin[acmag] = 1")
        s.cmd(f"ac lin 1 {f_ac:g} {f_ac:g}")
        i = _printed_complex(s.cmd("print i(vin)"), "i(vin)")
        out["c_vin_f"] = float(-np.imag(i) / w)           # the source's current, into its + end
        s.cmd("destroy all")
        path = work_dir / "model_alone_tran.raw"
        if path.exists():
            path.unlink()
        s.cmd("save v(ck) v(vdd) v(" + f"xdut.{names['la']})", "tran 0.1n 200n",
              "write model_alone_tran.raw", "destroy all")
        if not path.exists():
            raise BlockRunError("slice alone: transient wrote no raw file")
        plot = measure.read_raw(path, "Transient Analysis")
        t, supply = _vec(plot, "time"), _vec(plot, "v(vdd)")[0]
        tck = _crossing(t, _vec(plot, "v(ck)"), supply / 2, True, name="ck")
        tla = _crossing(t, _vec(plot, f"v(xdut.{names['la']})"), supply / 2, False, after=tck,
                        name="latch node la")
        out["t_int_s"] = float(tla - tck)
        fnb = 1 / (2 * out["t_int_s"])
        out["noise_band_hz"] = fnb
        s.cmd("save all", f"alter @vck[pulse] = [ {vdd:.6g} {vdd:.6g} 100n 1n 1n 100n 1u ]",
              f"alter @vin[dc] = {refn + 15 * (refp - refn) / 16:.9g}",
              "alter rla = 1e-3", "alter rlb = 1e-3", "alter rxa = 1e-3", "alter rxb = 1e-3")
        s.cmd(f"noise v(ixa, ixb) vin dec 20 1k {fnb:.6g}")
        # ngspice gives the integrated noise as an rms voltage unless sqrnoise is set
        out["sigma_n_v"] = float(_printed(s.cmd("print inoise_total"), ["inoise_total"])[0])
    for key in ("c_tap_f", "c_vin_f", "sigma_n_v", "t_int_s"):
        if not out[key] > 0:
            raise BlockRunError(f"slice alone: {key} = {out[key]!r}")
    return out


def _printed_complex(out, name):
    for line in out:
        m = re.match(r"\s*(\S+)\s*=\s*(\S+?),\s*(\S+)\s*$", line)
        if m and m.group(1).lower() == name.lower():
            try:
                z = complex(float(m.group(2)), float(m.group(3)))
            except ValueError:
                break
            if np.isfinite(z):
                return z
            break
    raise BlockRunError(f"ngspice printed no complex {name}")


# ---------------------------------------------------------------------------
# everything the model takes from block runs

def dynamic_terms(work_dir, header, netlist, vdd, refp=None, refn=None, rsrc=None, reltol=1e-3):
    """Every block-run figure of the model at one corner and mismatch sample.

    refp, refn, rsrc default to the corner's SIGNOFF_REFP, SIGNOFF_REFN, SIGNOFF_RSRC.
    Returns a dict: refp_v, refn_v, rsrc_ohm, lsb_v; from the slice block: r_seg_ohm (mean of the
    45 segments), r_seg_coef (line against the segment's middle voltage), sigma_r (relative),
    tap_v, trip_v, offset_v [45]; t_ap_s [15] (mean of a tap's three slices, from the bench
    clock's edge); t0_s [15], tau_s (decision fit), window_s; q_time_s (charge grid from the
    edge) and q_tables (charge_tables); q_c [15] (the charge drawn from tap k by its own
    sampling instant, vin at its trip point); from the slice alone: c_tap_f, c_vin_f,
    sigma_n_v, t_int_s. The offsets and the ladder's sigma are in it too, from the same session.
    """
    refp = float(os.environ["SIGNOFF_REFP"]) if refp is None else refp
    refn = float(os.environ["SIGNOFF_REFN"]) if refn is None else refn
    rsrc = float(os.environ["SIGNOFF_RSRC"]) if rsrc is None else rsrc
    work_dir = Path(work_dir)
    start = time.time()
    blk = Block(work_dir, header, netlist, vdd, refp, refn, rsrc, reltol)
    try:
        r = blk.segments()
        trips, trials = blk.bisect_trips()
        t_ap_each = blk.bisect_apertures(trips)
        t_ap = per_tap(t_ap_each, blk.k)
        q_grid = np.arange(Q_START_S, t_ap.max() + 1e-9 + Q_STEP_S / 2, Q_STEP_S)
        q_diag = blk.charges(trials[-1][3], q_grid)
        runs = blk.charge_runs(q_grid)
        transients = blk.runs
    finally:
        blk.close()
    t0, tau, fit_points = decision_fit(trials, trips, blk.k)
    coef, sigma_r = segment_fit(blk.tap_v, blk.lsb, r)
    tables = charge_tables(blk.k, q_diag, runs)
    d = {
        "refp_v": refp, "refn_v": refn, "rsrc_ohm": rsrc, "lsb_v": blk.lsb,
        "r_seg_ohm": float(np.mean(r)), "r_seg_each_ohm": r, "r_seg_coef": coef, "sigma_r": sigma_r,
        "tap_v": blk.tap_v, "trip_v": trips, "offset_v": trips - blk.tap_v,
        "t_ap_each_s": t_ap_each, "t_ap_s": t_ap,
        "t0_s": t0, "tau_s": tau, "od_ref_v": OD_REF_V, "fit_points": fit_points, "window_s": 100e-9,
        "q_time_s": q_grid, "q_tables": tables,
        "q_c": np.array([np.interp(t_ap[kk], q_grid, tables[kk][1][list(tables[kk][0]).index(0)])
                         for kk in range(N)]),
        "transients": transients, "block_seconds": time.time() - start,
    }
    d.update(slice_alone(work_dir, header, netlist, vdd, refp, refn))
    return d
