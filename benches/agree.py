"""Agreement bench: the model's SNDR against the transistors' on one record and mismatch instance."""

import importlib.util
import os
import re
import resource
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pyrac import benchio, measure  # noqa: E402
from pyrac.encoder import encode_array  # noqa: E402

N = benchio.N
T0, TPER = 5e-6, 1e-6
MODEL_MODULES = ("pyrac.model", "pyrac.blockruns")

# trials: one transient a round, each comparator still searching evaluated in a cycle of its own;
# the clock rises 5 ns into the transient and then every microsecond, vin moves to the next value
# in the middle of the precharge, and each hold latch is read 98 ns after its edge (ck falls at
# 101 ns). No trial is the first evaluation after the operating point: that one put comparator 15's
# trip point 28 uV lower than after an evaluation with vin below or above its tap (5 uV apart).
TRIAL_EDGE = 5e-9
TRIAL_READ = 98e-9
TRIAL_SWITCH = 2e-9
TRIAL_MAX_STEP = "20n"
TRIAL_RELTOL = 1e-3
# the conversion: reltol 1e-3 over the configuration's 1e-4, as the ramp runs (benches/ramp.sp);
# on both tt instances the 64 codes were the same as at 1e-4 in half the processor time (design
# notes, agreement bench)
CONVERSION_RELTOL = 1e-3

# search: a bracket of the trip point 40 uV wide at most, from trials 2 mV apart at first
RESOLUTION = 20e-6
FIRST_STEP = 2e-3
LIMIT = 40e-3
MAX_TRIALS = 12
# The latch nodes' difference grows in proportion to vin - trip until it nears this: two trials are
# compared at the last instant at which both are within it. On comparators 8 and 15 of one instance,
# estimates from two trials up to 3 mV off were within 16 uV at 0.3 V, 35 uV at 0.2 V, 155 uV at 0.4 V.
LINEAR = 0.25

# Holds switched in: at 1 ohm the fifteen pairs' gate charge still moved vin by 57 uV at the edge.
HOLD = 1e-3

# unclocked taps: a transient with the clock stopped, settled within 1 uV over its last microsecond
SETTLE_TRAN = "tran 20n 3u 0 50n"
SETTLED = 1e-6


# A session whose d_cosim outlived its first analysis hung once after some fifty analyses: no
# command may take longer than this.
COMMAND_TIMEOUT = 1800


class SimulationError(RuntimeError):
    """ngspice reported an error, or left a result incomplete."""


class Session:
    """One ngspice process in pipe mode: one netlist, one mismatch draw, many analyses."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.log = open(self.folder / "agree.log", "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=self.folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def command(self, line, timeout=COMMAND_TIMEOUT):
        """Run one command; its output, which must hold no error."""
        self.process.stdin.write(f"{line}\necho @@done@@\n")
        self.process.stdin.flush()
        output = []
        watchdog = threading.Timer(timeout, self.process.kill)
        watchdog.start()
        while True:
            text = self.process.stdout.readline()
            if not text:
                watchdog.cancel()
                raise SimulationError(f"ngspice ended or hung during '{line}'")
            self.log.write(text)
            if text.strip() == "@@done@@":
                watchdog.cancel()
                break
            output.append(text)
        self.log.flush()
        failed = [text.strip() for text in output
                  if any(word in text.lower() for word in ("error", "too small", "abort"))]
        if failed:
            raise SimulationError(f"'{line}': {failed[0]}")
        return "".join(output)

    def cpu_seconds(self):
        """User and system time of the ngspice process so far."""
        fields = (Path("/proc") / str(self.process.pid) / "stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def plot(self, name, vectors):
        """The current plot's vectors through a raw file in the run folder; then the plot is freed."""
        self.command(f"write {name} " + " ".join(vectors))
        self.command("destroy all")
        return measure.read_raw(self.folder / name, "Transient Analysis")


# ---------------------------------------------------------------------------
# the deck

def write_deck(folder, header, netlist):
    """benches/agree.sp with the run's header and netlist, and the encoder's includes (its d_cosim
    instance and its load on t and ckb), in folder."""
    folder = Path(folder)
    encoder = (ROOT / "benches" / "encoder_cosim.inc").read_text()
    (folder / "encoder_cosim.inc").write_text(encoder.replace("$ROOT", str(ROOT)))
    (folder / "encoder_load.inc").write_text((ROOT / "benches" / "encoder_load.inc").read_text())
    deck = (ROOT / "benches" / "agree.sp").read_text()
    deck = deck.replace(".include $SIGNOFF_HEADER", f".include {header}")
    deck = deck.replace(".include $SIGNOFF_NETLIST", f".include {netlist}")
    (folder / "agree.sp").write_text(deck)
    return folder / "agree.sp"


# ---------------------------------------------------------------------------
# 1. the conversion

def header_reltol(header):
    """The configuration's reltol, from the .option line of the run's header."""
    found = re.findall(r"^\.options?\b.*\breltol=(\S+)", Path(header).read_text(), re.M | re.I)
    if not found:
        raise SimulationError(f"{header}: no reltol on an .option line")
    return float(found[-1])


def conversion(session, vdd, reltol):
    """The 64-sample record through the encoder, as benches/power.sp and sine_post.py take it:
    (codes [64], thermometer [64, 15]). The transient runs at CONVERSION_RELTOL; reltol is set back
    to the configuration's after it."""
    session.command(f"option reltol={CONVERSION_RELTOL!r}")
    session.command("run")
    session.command(f"option reltol={reltol!r}")
    plot = session.plot("sine.raw", ["v(d0)", "v(d1)", "v(d2)", "v(d3)"]
                        + [f"v(t{k})" for k in range(1, N + 1)])
    stop = T0 + measure.SNDR_POINTS * TPER + TPER / 2
    if measure.vector(plot, "time")[-1] < stop * (1 - 1e-9):
        raise SimulationError("the conversion stopped short")
    after = T0 + np.arange(measure.SNDR_POINTS) * TPER + TPER / 2
    return benchio.codes(plot, after, vdd), benchio.thermometer(plot, after, vdd)


# ---------------------------------------------------------------------------
# 2. the static part: unclocked taps, then each comparator's trip point with taps and vin held

def hold_vin(session, values, edges):
    """vin held at values[j] from the middle of the precharge before edges[j]."""
    points = [0.0, values[0]]
    for j in range(1, len(values)):
        switch = edges[j] - TPER / 2
        points += [switch, values[j - 1], switch + TRIAL_SWITCH, values[j]]
    session.command("alter @vholdin[pwl] = [ " + " ".join(repr(float(v)) for v in points) + " ]")


def unclocked_taps(session, vdd, vmid):
    """Each tap with the clock stopped low and the holds open, vin held at vmid [15]."""
    session.command("alter rin = 1e12")
    hold_vin(session, [vmid], [0.0])
    session.command(f"alter rholdin = {HOLD!r}")
    session.command(f"alter @vck[pulse] = [ 0 {vdd!r} 1 1n 1n 100n 1u ]")
    session.command(SETTLE_TRAN)
    plot = session.plot("taps.raw", [f"v(xarr.tap{k})" for k in range(1, N + 1)])
    t = measure.vector(plot, "time")
    if t[-1] < 3e-6 * (1 - 1e-9):
        raise SimulationError("the settling transient stopped short")
    taps = np.array([measure.vector(plot, f"v(xarr.tap{k})")[-1] for k in range(1, N + 1)])
    before = np.array([benchio.volts(plot, f"xarr.tap{k}", [2e-6])[0] for k in range(1, N + 1)])
    if np.max(np.abs(taps - before)) > SETTLED:
        raise SimulationError(f"taps still moving by {np.max(np.abs(taps - before)):.3g} V")
    return taps


def hold_taps(session, taps, vdd):
    """Every tap held at its unclocked voltage, the clock running from TRIAL_EDGE."""
    for k, tap in enumerate(taps, 1):
        session.command(f"alter vhold{k} dc = {float(tap)!r}")
        session.command(f"alter rhold{k} = {HOLD!r}")
    session.command(f"alter @vck[pulse] = [ 0 {vdd!r} {TRIAL_EDGE!r} 1n 1n 100n {TPER!r} ]")
    session.command(f"option reltol={TRIAL_RELTOL!r}")


@dataclass
class Trial:
    x: float            # vin - tap, V
    above: bool         # the hold latch set: vin above the trip point
    time: np.ndarray    # s from the cycle's clock edge
    diff: np.ndarray    # latch node lb - la, V: rises when vin is above


def trials(session, cases, taps, vdd):
    """One transient of len(cases) + 1 clock cycles: a first one with vin an LSB below tap 1, then
    in cycle j comparator cases[j][0] evaluates with vin held at its tap + cases[j][1]. Its Trial
    each."""
    edges = TRIAL_EDGE + np.arange(1, len(cases) + 1) * TPER
    below = 2 * taps[0] - taps[1]
    hold_vin(session, [below] + [taps[k - 1] + x for k, x in cases], np.append(TRIAL_EDGE, edges))
    stop = float(edges[-1] + TRIAL_READ + 1e-9)
    session.command(f"tran 5n {stop!r} 0 {TRIAL_MAX_STEP}")
    nodes = sorted({k for k, _ in cases})
    plot = session.plot("trials.raw", ["v(vin)"] + [
        f"v({name})" for k in nodes for name in
        (f"t{k}", f"xarr.tap{k}", f"xarr.xs{k}_xcmp_la", f"xarr.xs{k}_xcmp_lb")])
    t = measure.vector(plot, "time")
    if t[-1] < stop * (1 - 1e-9):
        raise SimulationError("a round of trials stopped short")
    vin = measure.vector(plot, "v(vin)")
    out = []
    for (k, x), edge in zip(cases, edges):
        cycle = (t >= edge) & (t <= edge + TRIAL_READ)
        held = vin[cycle] - measure.vector(plot, f"v(xarr.tap{k})")[cycle]
        if np.max(np.abs(held - x)) > 1e-6:
            raise SimulationError(f"comparator {k}: vin - tap {held[0]:.6g} V, asked {x:.6g} V")
        q = benchio.volts(plot, f"t{k}", [edge + TRIAL_READ])[0]
        if 0.1 * vdd < q < 0.9 * vdd:
            raise SimulationError(f"comparator {k} at vin - tap = {x:.6g} V: hold latch at {q:.3f} V")
        diff = (measure.vector(plot, f"v(xarr.xs{k}_xcmp_lb)")
                - measure.vector(plot, f"v(xarr.xs{k}_xcmp_la)"))[cycle]
        above = bool(q > vdd / 2)
        if (diff[-1] > 0) != above or abs(diff[-1]) < 0.5 * vdd:
            raise SimulationError(f"comparator {k}: latch at {diff[-1]:.3f} V against hold latch "
                                  f"{q:.3f} V")
        out.append(Trial(x, above, t[cycle] - edge, diff))
    return out


def offsets(session, taps, vdd):
    """Each comparator's trip point minus its tap, all searched side by side, one round a
    transient: (offsets [15], trials [15], rounds)."""
    searches = {k: search() for k in range(1, N + 1)}
    pending = {k: next(s) for k, s in searches.items()}
    found, counts, rounds = np.zeros(N), np.zeros(N, dtype=int), 0
    while pending:
        cases = sorted(pending.items())
        rounds += 1
        for (k, _), result in zip(cases, trials(session, cases, taps, vdd)):
            try:
                pending[k] = searches[k].send(result)
            except StopIteration as done:
                found[k - 1], _, _, counts[k - 1] = done.value
                del pending[k]
    return found, counts, rounds


# ---------------------------------------------------------------------------
# the search

def interpolate(a, b, linear=LINEAR):
    """Where lb - la would be zero, from trials a and b compared at the last instant at which
    both differences are within linear (the latch's small-signal range, where lb - la is
    proportional to vin - trip); None when they cannot be compared."""
    t = np.union1d(a.time, b.time)
    da, db = np.interp(t, a.time, a.diff), np.interp(t, b.time, b.diff)
    inside = np.flatnonzero((np.abs(da) <= linear) & (np.abs(db) <= linear))
    if inside.size == 0:
        return None
    i = inside[-1]
    if abs(da[i] - db[i]) < 1e-3 * linear or a.x == b.x:
        return None
    return a.x - da[i] * (b.x - a.x) / (db[i] - da[i])


def search(resolution=RESOLUTION, first_step=FIRST_STEP, limit=LIMIT, max_trials=MAX_TRIALS):
    """The trip point x (vin - tap) of one comparator, bracketed to 2 resolution by its hold latch:
    a generator that yields each next x and is sent its Trial.

    The first trials are 0 and first_step toward the trip point. Each next trial goes where the
    latch differences of two trials interpolate to zero (the bracket's ends once there is a
    bracket, else the two trials nearest the last), placed 0.75 resolution off that point toward
    the bracket's wider side, so that the bracket closes from both ends. Without an estimate the
    step is first_step, or the bracket is halved. Returns (trip, below, above, trials): the
    bracket's midpoint, its ends (hold latch reset at below, set at above) and the number of
    trials. Raises when the bracket does not close within max_trials or the trip point lies
    beyond limit.
    """
    margin = 0.75 * resolution
    trials = [(yield 0.0)]
    while True:
        lows = [t for t in trials if not t.above]
        highs = [t for t in trials if t.above]
        low = max(lows, key=lambda t: t.x) if lows else None
        high = min(highs, key=lambda t: t.x) if highs else None
        if low and high and high.x - low.x <= 2 * resolution:
            return (low.x + high.x) / 2, low.x, high.x, len(trials)
        if len(trials) >= max_trials:
            raise ValueError(f"no bracket of {2 * resolution:.3g} V after {len(trials)} trials")
        if low and high:
            guess = interpolate(low, high)
            if guess is None:
                x = (low.x + high.x) / 2
            else:
                guess = min(max(guess, low.x), high.x)
                x = guess + margin if high.x - guess > guess - low.x else guess - margin
                if not low.x < x < high.x:
                    x = (low.x + high.x) / 2
        else:
            last = trials[-1]
            direction = -1.0 if last.above else 1.0
            step = first_step
            if len(trials) > 1:
                near = sorted(trials, key=lambda t: abs(t.x - last.x))[:2]
                guess = interpolate(*near)
                if guess is not None and direction * (guess - last.x) > 0:
                    distance = abs(guess - last.x)
                    step = min(distance + max(margin, 0.05 * distance), 4 * first_step)
            x = last.x + direction * step
        if abs(x) > limit:
            raise ValueError(f"trip point beyond {limit:.3g} V of the tap")
        trials.append((yield x))


def find_trip(run, **limits):
    """search() with run(x) -> Trial for one comparator alone."""
    steps = search(**limits)
    x = next(steps)
    while True:
        try:
            x = steps.send(run(x))
        except StopIteration as done:
            return done.value


# ---------------------------------------------------------------------------
# 3. the model side

def model_side(taps, offsets, folder, header, netlist, vdd, seed):
    """The model's instance: its block runs' dynamic terms, its own kick, trips = taps + offsets +
    kick, and its record and SNDR. (trips [15], kick [15], codes [64], sndr_db, late decisions).
    The codes come from model.convert with the noise that model.instance_sndr draws; their SNDR
    must be its SNDR."""
    from pyrac import blockruns, model
    blocks = blockruns.dynamic_terms(folder, header, netlist, vdd)
    kick = np.asarray(model.kick(blocks, taps), dtype=float)
    trips = taps + offsets + kick
    sndr, late = model.instance_sndr(trips, blocks, np.random.default_rng(seed))
    codes, again = model.convert(trips, blocks, np.random.default_rng(seed))
    codes = np.asarray(codes)
    if again != late or abs(measure.sndr(codes) - sndr) > 1e-9:
        raise ValueError(f"model.convert's record ({measure.sndr(codes):.3f} dB, {again} late) is "
                         f"not model.instance_sndr's ({sndr:.3f} dB, {late} late)")
    return trips, kick, codes, float(sndr), int(late)


def static_codes(trips, refp, refn):
    """The codes that static trip points give the record's samples, through the encoder [64]."""
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (N,) or not np.all(np.isfinite(trips)):
        raise ValueError(f"want {N} finite trip points, got {trips}")
    samples = measure.sine_samples(refp, refn)
    return encode_array((samples[:, None] > trips[None, :]).astype(int))


# ---------------------------------------------------------------------------

def cpu_seconds():
    """User and system time of this process and of the children it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    missing = [name for name in MODEL_MODULES if importlib.util.find_spec(name) is None]
    if missing:
        raise SystemExit(f"the model cannot be imported: {', '.join(missing)} missing")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = benchio.vdd()
    refp, refn = float(os.environ["SIGNOFF_REFP"]), float(os.environ["SIGNOFF_REFN"])
    # a run without mismatch (signoff sim --samples 0) has an empty seed: the model's noise then
    # draws from seed 0
    seed = int(os.environ["SIGNOFF_SEED"] or 0)
    cpu = {}

    session = Session(write_deck(folder, header, netlist), folder)
    try:
        # the conversion first: d_cosim's Icarus image runs once a session
        codes, therm = conversion(session, vdd, header_reltol(header))
        cpu["conversion"] = session.cpu_seconds()
        taps = unclocked_taps(session, vdd, (refp + refn) / 2)
        cpu["taps"] = session.cpu_seconds() - sum(cpu.values())
        hold_taps(session, taps, vdd)
        offset, counts, rounds = offsets(session, taps, vdd)
        cpu["offsets"] = session.cpu_seconds() - sum(cpu.values())
    finally:
        session.close()

    sndr_transistor = measure.sndr(codes)
    print(f"code_errors = {benchio.code_errors(therm, codes)}")
    print("codes: " + " ".join(map(str, codes)))
    print(f"sndr_transistor_db = {sndr_transistor:.3f}")
    print(f"sndr_ideal_db = {measure.sndr(measure.ideal_codes(refp, refn)):.3f}")
    for k in range(1, N + 1):
        print(f"tap_mv_{k} = {taps[k - 1] * 1e3:.4f}")
        print(f"offset_mv_{k} = {offset[k - 1] * 1e3:.4f}")
    print(f"trials: {' '.join(map(str, counts))} in {rounds} transients")

    start = cpu_seconds()
    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    trips, kick, codes_model, sndr_model, late = model_side(taps, offset, blocks, header, netlist,
                                                            vdd, seed)
    cpu["model"] = cpu_seconds() - start
    for k in range(1, N + 1):
        print(f"kick_mv_{k} = {kick[k - 1] * 1e3:.4f}")
        print(f"model_trip_mv_{k} = {trips[k - 1] * 1e3:.4f}")
    print("model codes: " + " ".join(map(str, codes_model)))
    print(f"model_code_differences = {int(np.count_nonzero(codes_model != codes))}")
    model_codes = static_codes(trips, refp, refn)
    differ = np.flatnonzero(model_codes != codes)
    print("static trip points against the transistors' codes: " + (", ".join(
        f"sample {i} transistors {codes[i]} model {model_codes[i]}" for i in differ) or "no sample differs"))
    print(f"static_code_differences = {differ.size}")
    print(f"late_decisions = {late}")
    print(f"sndr_model_db = {sndr_model:.3f}")
    print(f"sndr_gap_db = {abs(sndr_model - sndr_transistor):.3f}")
    print("cpu seconds: " + ", ".join(f"{part} {seconds:.0f}" for part, seconds in cpu.items()))


if __name__ == "__main__":
    main()
