"""PYRAC measurements, as defined in PYRAC architecture, "Measurement definitions".

Plain numpy functions that the benches and the model share:

- read_raw, read_raw_all, vector: ngspice raw files, binary and ascii, real
  and complex; a truncated or malformed file raises RawFileError.
- sample_at: a waveform read at given instants (linear interpolation).
- trip_points: trip points and non-monotone steps from the 1/8-LSB ramp.
- dnl_inl: DNL and INL by the endpoint line, with its gain and offset.
- quantize, sine_samples, ideal_codes, sndr: the 64-sample coherent record.
- kick_worst, kick_lsb: tap kickback left at the next evaluation.
- worst: worst-corner picking for a max or a min limit.

Every function raises on input it cannot measure (NaN, missing trip point,
wrong shape); none returns a partial or made-up figure.
"""

import math

import numpy as np

REFP = 1.05        # V, upper reference (PYRAC specification, Conditions)
REFN = 0.55        # V, lower reference
BITS = 4
LSB = (REFP - REFN) / 2**BITS     # 31.25 mV

SNDR_POINTS = 64   # samples in the coherent record
SNDR_BIN = 31      # fin = 31/64 x fs
# Phase of the sine at sample 0: half a step of the 64-point phase grid,
# pi/64 rad (2.8125 degrees). With it no sample of the full-scale sine comes
# closer than 0.056 LSB to an ideal tap, so an ideal quantizer's codes do not
# hang on rounding (with phase 0, sample 0 sits exactly on tap 8).
SNDR_PHASE = math.pi / 64


class RawFileError(ValueError):
    """An ngspice raw file that is truncated, malformed or holds no data."""


# ---------------------------------------------------------------------------
# ngspice raw files

_HEADER_START = (b"Title:", b"Plotname:")


def _header_line(buf, pos, path):
    """One header line at pos: (text, next pos). A line must end in a newline."""
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawFileError(f"{path}: header cut short at byte {pos} "
                           f"(line without end: {buf[pos:pos + 40]!r})")
    return buf[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _parse_plot(buf, pos, path, plotno):
    """Parse one plot starting at pos; return (plot dict, position after it)."""
    head = {}
    nvars = npoints = None
    names, types = [], []
    kind = None
    while True:
        line, pos = _header_line(buf, pos, path)
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        if not sep:
            raise RawFileError(f"{path}: plot {plotno}: header line without "
                               f"a key: {line!r}")
        key = key.strip().lower()
        value = value.strip()
        if key == "no. variables":
            nvars = _header_int(value, key, path, plotno)
        elif key == "no. points":
            npoints = _header_int(value, key, path, plotno)
        elif key == "variables":
            if nvars is None:
                raise RawFileError(f"{path}: plot {plotno}: 'Variables:' "
                                   "before 'No. Variables:'")
            pending = [value] if value else []
            while len(pending) < nvars:
                vline, pos = _header_line(buf, pos, path)
                if vline.strip():
                    pending.append(vline)
            for i, vline in enumerate(pending):
                fields = vline.split()
                if len(fields) < 3 or fields[0] != str(i):
                    raise RawFileError(f"{path}: plot {plotno}: variable "
                                       f"line {i} malformed: {vline!r}")
                names.append(fields[1])
                types.append(fields[2])
        elif key in ("binary", "values"):
            kind = key
            break
        else:
            head[key] = value
    if nvars is None or npoints is None:
        raise RawFileError(f"{path}: plot {plotno}: header lacks "
                           "'No. Variables' or 'No. Points'")
    if len(names) != nvars:
        raise RawFileError(f"{path}: plot {plotno}: {len(names)} variables "
                           f"listed, header promises {nvars}")
    if nvars < 1 or npoints < 1:
        raise RawFileError(f"{path}: plot {plotno}: no data "
                           f"({npoints} points of {nvars} variables)")
    flags = head.get("flags", "real").lower().split()
    cplx = "complex" in flags
    if kind == "binary":
        width = 16 if cplx else 8
        need = npoints * nvars * width
        have = len(buf) - pos
        if have < need:
            raise RawFileError(f"{path}: plot {plotno}: truncated binary data: "
                               f"{have} of {need} bytes "
                               f"({npoints} points x {nvars} variables)")
        flat = np.frombuffer(buf, dtype="<f8", count=need // 8, offset=pos)
        pos += need
        if cplx:
            data = (flat[0::2] + 1j * flat[1::2]).reshape(npoints, nvars)
        else:
            data = flat.reshape(npoints, nvars).copy()
    else:
        data, pos = _parse_values(buf, pos, npoints, nvars, cplx, path, plotno)
    plot = {
        "title": head.get("title", ""),
        "date": head.get("date", ""),
        "plotname": head.get("plotname", ""),
        "flags": " ".join(flags),
        "names": names,
        "types": types,
        "data": data,
    }
    return plot, pos


def _header_int(value, key, path, plotno):
    try:
        return int(value.split()[0])
    except (ValueError, IndexError):
        raise RawFileError(f"{path}: plot {plotno}: bad '{key}': {value!r}") \
            from None


def _parse_values(buf, pos, npoints, nvars, cplx, path, plotno):
    """Ascii data: per point its index, then nvars numbers ('re,im' if complex).

    Every line read must end in a newline, so a file cut inside a number fails
    instead of yielding a shortened number."""
    need = npoints * (nvars + 1)
    tokens = []
    while len(tokens) < need:
        if pos >= len(buf):
            raise RawFileError(
                f"{path}: plot {plotno}: truncated ascii data: "
                f"{len(tokens)} of {need} fields "
                f"({npoints} points x (index + {nvars} variables))")
        end = buf.find(b"\n", pos)
        if end < 0:
            raise RawFileError(f"{path}: plot {plotno}: truncated ascii data: "
                               f"last line has no end: {buf[pos:pos + 40]!r}")
        tokens.extend(buf[pos:end].split())
        pos = end + 1
    if len(tokens) != need:
        raise RawFileError(f"{path}: plot {plotno}: ascii data overruns the "
                           f"promised {npoints} points")
    table = np.array(tokens, dtype=object).reshape(npoints, nvars + 1)
    try:
        index = np.array([int(t) for t in table[:, 0]])
    except ValueError:
        raise RawFileError(f"{path}: plot {plotno}: ascii point index not "
                           "an integer") from None
    if not np.array_equal(index, np.arange(npoints)):
        bad = int(np.argmax(index != np.arange(npoints)))
        raise RawFileError(f"{path}: plot {plotno}: ascii point {bad} "
                           f"numbered {index[bad]}")
    cells = table[:, 1:].ravel()
    try:
        if cplx:
            pairs = [c.split(b",") for c in cells]
            if any(len(p) != 2 for p in pairs):
                raise ValueError
            re_im = np.array(pairs, dtype=float)
            data = (re_im[:, 0] + 1j * re_im[:, 1]).reshape(npoints, nvars)
        else:
            data = np.array(cells, dtype=float).reshape(npoints, nvars)
    except ValueError:
        raise RawFileError(f"{path}: plot {plotno}: ascii value not a "
                           f"{'complex pair' if cplx else 'number'}") from None
    return data, pos


def read_raw_all(path):
    """Read every plot of an ngspice raw file, binary or ascii.

    Returns a list of dicts with keys title, date, plotname, flags,
    names (variable names as written, e.g. 'time', 'v(out)'),
    types ('time', 'voltage', ...), data (numpy array [points, variables],
    float64 for real plots, complex128 for complex ones).

    Raises RawFileError when a header is cut short or malformed, when a plot
    has no data section or no points, when the data hold fewer values than
    the header's No. Points x No. Variables promise (binary: bytes; ascii:
    fields, and a last line without its newline), and when bytes follow the
    data that do not begin another plot's header.
    """
    with open(path, "rb") as f:
        buf = f.read()
    plots = []
    pos = 0
    while True:
        while pos < len(buf) and buf[pos:pos + 1] in b" \t\r\n":
            pos += 1
        if pos >= len(buf):
            break
        if not buf.startswith(_HEADER_START, pos):
            what = "is not a raw file" if not plots else (
                f"has {len(buf) - pos} bytes after plot {len(plots)} "
                "that begin no header")
            raise RawFileError(f"{path}: {what}: {buf[pos:pos + 40]!r}")
        plot, pos = _parse_plot(buf, pos, path, len(plots))
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty file")
    return plots


def read_raw(path, plot=None):
    """Read one plot of an ngspice raw file (see read_raw_all for the dict).

    plot: None when the file holds exactly one plot; otherwise an index into
    the file's plots or a plotname ('Transient Analysis', case-insensitive,
    which must match one plot). Raises RawFileError for a bad file and
    ValueError when the plot asked for is not there or not unique.
    """
    plots = read_raw_all(path)
    names = [p["plotname"] for p in plots]
    if plot is None:
        if len(plots) != 1:
            raise ValueError(f"{path}: {len(plots)} plots {names}; name one")
        return plots[0]
    if isinstance(plot, str):
        hits = [p for p in plots if p["plotname"].lower() == plot.lower()]
        if len(hits) != 1:
            raise ValueError(f"{path}: {len(hits)} plots named {plot!r} "
                             f"among {names}")
        return hits[0]
    return plots[plot]


def vector(plot, name):
    """The column of plot['data'] named name (case-insensitive)."""
    lower = [n.lower() for n in plot["names"]]
    try:
        return plot["data"][:, lower.index(name.lower())]
    except ValueError:
        raise KeyError(f"no vector {name!r} in {plot['names']}") from None


def sample_at(time, wave, at):
    """wave(time) read at the instants at, by linear interpolation.

    time must be non-decreasing and every instant must lie inside it; an
    instant outside the waveform raises instead of clamping to its ends."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave)
    at = np.asarray(at, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be 1-D of equal length >= 2")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not non-decreasing")
    if np.any(~np.isfinite(at)) or np.any(at < time[0]) or np.any(at > time[-1]):
        raise ValueError(f"instants outside [{time[0]}, {time[-1]}]")
    if np.iscomplexobj(wave):
        return np.interp(at, time, wave.real) + 1j * np.interp(at, time, wave.imag)
    return np.interp(at, time, wave)


# ---------------------------------------------------------------------------
# Ramp: trip points, DNL, INL

def trip_points(vin_steps, therm):
    """Trip points and non-monotone steps from the ramp.

    vin_steps: VIN at each clock of the ramp (1/8 LSB per clock, rising), [steps].
    therm: the hold latches' outputs at each clock, [steps, comparators], as
    0/1 or booleans; column k-1 is t[k] (comparator k, tap k = REFN + k LSB).

    T_k is the midpoint of the LAST step where t[k] goes from 0 to 1:
    (vin[i-1] + vin[i]) / 2 for the largest i with t[k][i-1] = 0 and
    t[k][i] = 1. A comparator with no such step never tripped on the ramp:
    its T_k is NaN and the bench prints no value for it.
    A step is non-monotone when some t[k] = 0 while t[k+1] = 1.

    Returns (trips [comparators] in volts, number of non-monotone steps).
    """
    vin = np.asarray(vin_steps, dtype=float)
    t = np.asarray(therm)
    if vin.ndim != 1 or t.ndim != 2 or t.shape[0] != vin.size:
        raise ValueError(f"vin_steps {vin.shape} and therm {t.shape}: want "
                         "[steps] and [steps, comparators]")
    if vin.size < 2 or not np.all(np.isfinite(vin)) or np.any(np.diff(vin) <= 0):
        raise ValueError("vin_steps must be a finite rising ramp of >= 2 steps")
    if not np.all((t == 0) | (t == 1)):
        raise ValueError("therm must hold 0 and 1 only: threshold the latch "
                         "outputs first")
    t = t.astype(np.int8)
    rise = (t[:-1] == 0) & (t[1:] == 1)          # [steps-1, comparators]
    trips = np.full(t.shape[1], np.nan)
    for k in range(t.shape[1]):
        idx = np.flatnonzero(rise[:, k])
        if idx.size:
            i = idx[-1] + 1
            trips[k] = 0.5 * (vin[i - 1] + vin[i])
    nonmonotone = int(np.count_nonzero(np.any(t[:, :-1] < t[:, 1:], axis=1)))
    return trips, nonmonotone


def ideal_taps(refp=REFP, refn=REFN, bits=BITS):
    """Ideal taps REFN + k LSB, k = 1 .. 2^bits - 1."""
    lsb = (refp - refn) / 2**bits
    return refn + lsb * np.arange(1, 2**bits)


def dnl_inl(trips, refp=REFP, refn=REFN, bits=BITS):
    """DNL and INL of the trip points by the endpoint line.

    trips: T_1 .. T_15 in volts (2^bits - 1 of them); none may be NaN.
    LSB' = (T15 - T1) / 14
    DNL_k = (T_{k+1} - T_k) / LSB' - 1,   k = 1 .. 14
    INL_k = (T_k - T1) / LSB' - (k - 1),   k = 1 .. 15
    dnl_lsb, inl_lsb: the largest |DNL_k|, |INL_k|.
    Against the ideal taps REFN + k LSB, LSB = (REFP - REFN) / 2^bits, the
    endpoint line T1 + (k - 1) LSB' has gain = LSB' / LSB (1 is ideal) and
    offset = T1 - (REFN + LSB), its distance from tap 1 (0 is ideal), given
    in volts (offset_v) and in LSB (offset_lsb).

    Returns a dict: dnl [14], inl [15], dnl_lsb, inl_lsb, lsb_v (LSB'),
    gain, offset_v, offset_lsb.
    """
    t = np.asarray(trips, dtype=float)
    n = 2**bits - 1
    if t.shape != (n,):
        raise ValueError(f"want {n} trip points, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        missing = [k + 1 for k in np.flatnonzero(~np.isfinite(t))]
        raise ValueError(f"trip points missing (NaN) for comparators {missing}")
    lsb_p = (t[-1] - t[0]) / (n - 1)
    if not lsb_p > 0:
        raise ValueError(f"endpoint line not rising: T{n} - T1 = {t[-1] - t[0]}")
    dnl = np.diff(t) / lsb_p - 1.0
    inl = (t - t[0]) / lsb_p - np.arange(n)
    lsb = (refp - refn) / 2**bits
    offset_v = t[0] - (refn + lsb)
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "lsb_v": float(lsb_p),
        "gain": float(lsb_p / lsb),
        "offset_v": float(offset_v),
        "offset_lsb": float(offset_v / lsb),
    }


# ---------------------------------------------------------------------------
# SNDR of the coherent record

def quantize(v, refp=REFP, refn=REFN, bits=BITS):
    """Ideal flash quantizer: code = number of taps REFN + k LSB that v is above.

    Comparator k trips when v rises above tap k, so code c covers
    (REFN + c LSB, REFN + (c + 1) LSB], with 0 below tap 1 and 2^bits - 1
    above the top tap."""
    v = np.asarray(v, dtype=float)
    taps = ideal_taps(refp, refn, bits)
    return np.count_nonzero(v[..., None] > taps, axis=-1)


def sine_samples(refp=REFP, refn=REFN, n=SNDR_POINTS, cycles=SNDR_BIN,
                 phase=SNDR_PHASE):
    """The record's input at its n sampling instants:
    v[i] = (REFP + REFN)/2 + (REFP - REFN)/2 x sin(2 pi cycles i / n + phase),
    fin = cycles/n x fs (31/64 x 1 MHz), full scale, phase in radians."""
    i = np.arange(n)
    return 0.5 * (refp + refn) + 0.5 * (refp - refn) * np.sin(
        2 * np.pi * cycles * i / n + phase)


def ideal_codes(refp=REFP, refn=REFN, bits=BITS, n=SNDR_POINTS,
                cycles=SNDR_BIN, phase=SNDR_PHASE):
    """Codes of an ideal quantizer (quantize) for the record's sine
    (sine_samples): the reference record for tests and benches."""
    return quantize(sine_samples(refp, refn, n, cycles, phase), refp, refn, bits)


def sndr(codes, refp=REFP, refn=REFN, bits=BITS, signal_bin=SNDR_BIN):
    """SNDR in dB of a coherent record of codes.

    Code c stands for REFN + (c + 0.5) LSB. The FFT is taken without a
    window; the signal is bin signal_bin (with its mirror n - signal_bin);
    every other bin except DC is noise and distortion.
    SNDR = 10 log10(P_signal / P_noise+distortion).
    """
    c = np.asarray(codes)
    n = c.size
    if c.ndim != 1 or n < 4:
        raise ValueError(f"codes must be a 1-D record, got shape {c.shape}")
    if not (0 < signal_bin < n / 2):
        raise ValueError(f"signal bin {signal_bin} outside 1 .. {n // 2 - 1}")
    if not np.all(np.isfinite(c.astype(float))) or np.any(c != np.round(c)) \
            or np.any(c < 0) or np.any(c > 2**bits - 1):
        raise ValueError(f"codes must be integers 0 .. {2**bits - 1}")
    lsb = (refp - refn) / 2**bits
    v = refn + (c.astype(float) + 0.5) * lsb
    p = np.abs(np.fft.fft(v)) ** 2
    signal = p[signal_bin] + p[n - signal_bin]
    noise = p.sum() - p[0] - signal
    if signal == 0:
        return -math.inf
    if not noise > 0:
        raise ValueError("no noise in the record: SNDR unbounded")
    return float(10 * math.log10(signal / noise))


# ---------------------------------------------------------------------------
# Kickback

def kick_worst(v_before_edges, v_settled, refp=REFP, refn=REFN, bits=BITS):
    """The largest tap kickback left at the next evaluation, and where it is.

    v_before_edges: v(tap k) 1 ns before each rising CLK edge, [cycles, taps].
    v_settled: v(tap k) at the end of the clock-stopped settling, [taps].
    kick = max over cycles and taps of |v_before - v_settled| / LSB.
    Returns (kick in LSB, cycle index, tap index from 0); the first of equal
    largest values in row order.
    """
    vb = np.asarray(v_before_edges, dtype=float)
    vs = np.asarray(v_settled, dtype=float)
    if vb.ndim != 2 or vs.ndim != 1 or vb.shape[1] != vs.size or vb.size == 0:
        raise ValueError(f"want [cycles, taps] and [taps], got {vb.shape} "
                         f"and {vs.shape}")
    if not (np.all(np.isfinite(vb)) and np.all(np.isfinite(vs))):
        raise ValueError("tap voltages hold NaN or inf")
    lsb = (refp - refn) / 2**bits
    dev = np.abs(vb - vs[None, :]) / lsb
    cycle, tap = np.unravel_index(int(np.argmax(dev)), dev.shape)
    return float(dev[cycle, tap]), int(cycle), int(tap)


def kick_lsb(v_before_edges, v_settled, refp=REFP, refn=REFN, bits=BITS):
    """Tap kickback left at the next evaluation, in LSB: kick_worst's figure."""
    return kick_worst(v_before_edges, v_settled, refp, refn, bits)[0]


# ---------------------------------------------------------------------------
# Missing codes

def missing_codes(codes, bits=BITS):
    """The codes 0 .. 2**bits - 1 that a record of output codes never shows, sorted.

    A code outside that range raises: it is no output of the converter.
    """
    c = np.asarray(codes)
    if c.ndim != 1 or c.size == 0:
        raise ValueError(f"want a record of codes, got shape {c.shape}")
    if not np.issubdtype(c.dtype, np.integer) or np.any((c < 0) | (c >= 2**bits)):
        raise ValueError(f"codes outside 0 .. {2**bits - 1}: {sorted(set(c.tolist()))}")
    return sorted(set(range(2**bits)) - set(c.tolist()))


# ---------------------------------------------------------------------------
# Corners

def worst(values_by_corner, sense):
    """The worst corner of a row: (corner, value).

    values_by_corner: {corner: value} or (corner, value) pairs.
    sense: 'max' for a row with a max limit (the largest value is worst),
    'min' for a row with a min limit (the smallest value is worst).
    A NaN or missing (None) value anywhere raises: a corner without a figure
    is an error, never a pass. Among equal worst values the first corner
    given is returned.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', got {sense!r}")
    items = list(values_by_corner.items() if hasattr(values_by_corner, "items")
                 else values_by_corner)
    if not items:
        raise ValueError("no corners")
    corners = [c for c, _ in items]
    if len(set(corners)) != len(corners):
        raise ValueError(f"corner named twice in {corners}")
    best = None
    for corner, value in items:
        if value is None or isinstance(value, (bool, np.bool_)) \
                or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"corner {corner}: no numeric value ({value!r})")
        value = float(value)
        if math.isnan(value):
            raise ValueError(f"corner {corner}: value is NaN")
        if best is None or (value > best[1] if sense == "max" else value < best[1]):
            best = (corner, value)
    return best
