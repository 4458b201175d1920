"""The PYRAC converter model.

Trip point of comparator k in instance i:

    T_ik = tap_k + e_lad,ik + os_ik + kick_k

Its inputs are the block runs of pyrac.blockruns, as a dict (`blocks`); times are from the clock's
rising edge, voltages in V, charges in C.
"""

import math
import zlib

import numpy as np
from scipy.linalg import expm

from pyrac import measure
from pyrac.encoder import encode_array

N = 15              # comparators
SEGMENTS = 16       # ladder segments: R1 (refn to tap 1) .. R15, Rtop (tap 15 to refp)
INSTANCES = 200
P5_RANK = 11        # the 11th lowest of 200: the 5th percentile
F_SAMPLE = 1e6
F_IN = measure.SNDR_BIN / measure.SNDR_POINTS * F_SAMPLE


# ---------------------------------------------------------------------------
# ladder

def loaded_taps(r, refp, refn, rsrc):
    """Taps of the ladder between the two reference sources, each through rsrc:
    tap_k = refn + (refp - refn) (rsrc + R_1 + .. + R_k) / (2 rsrc + R_1 + .. + R_16).
    r: the sixteen segments [..., 16]; returns [..., 15]."""
    r = np.asarray(r, dtype=float)
    if r.shape[-1] != SEGMENTS or np.any(r <= 0):
        raise ValueError(f"want {SEGMENTS} positive segments, got shape {r.shape}")
    below = rsrc + np.cumsum(r, axis=-1)[..., :N]
    total = 2 * rsrc + np.sum(r, axis=-1, keepdims=True)
    return refn + (refp - refn) * below / total


def segments(blocks):
    """The sixteen segments' systematic values: the block run's line against each segment's
    middle voltage, R_s = c1 V_s + c0, V_s = refn + (s - 1/2) LSB (rhigh's voltage coefficient)."""
    v_mid = blocks["refn_v"] + (np.arange(1, SEGMENTS + 1) - 0.5) * blocks["lsb_v"]
    return np.polyval(blocks["r_seg_coef"], v_mid)


def taps_systematic(blocks):
    """tap_k: the loaded ladder's taps with the systematic segments and rsrc at both ends."""
    return loaded_taps(segments(blocks), blocks["refp_v"], blocks["refn_v"], blocks["rsrc_ohm"])


def ladder_errors(blocks, rng, n):
    """e_lad [n, 15]: the taps with each segment drawn R_s (1 + sigma_R x), x ~ N(0, 1), each its own
    draw, minus the systematic taps."""
    r = segments(blocks)
    drawn = r * (1 + blocks["sigma_r"] * rng.standard_normal((n, SEGMENTS)))
    args = (blocks["refp_v"], blocks["refn_v"], blocks["rsrc_ohm"])
    return loaded_taps(drawn, *args) - loaded_taps(r, *args)


def tap_sigma(blocks):
    """Each tap's sigma from sigma_R, by the taps' sensitivity to each segment:
    sigma_k^2 = sum_s (R_s dtap_k/dR_s)^2 sigma_R^2."""
    r = segments(blocks)
    args = (blocks["refp_v"], blocks["refn_v"], blocks["rsrc_ohm"])
    base = loaded_taps(r, *args)
    sens = np.array([(loaded_taps(r * (1 + 1e-6 * (np.arange(SEGMENTS) == s)), *args) - base) / 1e-6
                     for s in range(SEGMENTS)])
    return blocks["sigma_r"] * np.sqrt(np.sum(sens**2, axis=0))


# ---------------------------------------------------------------------------
# offsets

def offset_fit(tap_v, offset_v):
    """The offset's mean as a quadratic in the tap voltage, and ONE sigma pooled over every slice:
    os_mean(V) = c2 V^2 + c1 V + c0,  sigma = sqrt(sum(residual^2) / (n - 3))."""
    tap_v, offset_v = np.asarray(tap_v, float), np.asarray(offset_v, float)
    if tap_v.shape != offset_v.shape or tap_v.size < 2 * N or not np.all(np.isfinite(offset_v)):
        raise ValueError("offset fit wants at least 30 finite offsets with their tap voltages")
    coef = np.polyfit(tap_v, offset_v, 2)
    res = offset_v - np.polyval(coef, tap_v)
    return coef, float(np.sqrt(np.sum(res**2) / (offset_v.size - 3)))


def offsets(coef, sigma, taps, rng, n):
    """os [n, 15]: drawn from the mean at each tap voltage and the pooled sigma."""
    return np.polyval(coef, taps) + sigma * rng.standard_normal((n, N))


# ---------------------------------------------------------------------------
# kick at the aperture

def step_response(g, c, q_time, q_drawn, t):
    """Node voltages at t of the linear network C dv/dt = -G v - dq/dt, at rest before q_time[0],
    with the charges q_drawn [nodes, grid] drawn at a constant current between grid instants:
    v(t_n+1) = Phi v(t_n) + Psi i_n,  Phi = expm(A h),  Psi = A^-1 (Phi - 1) B,
    A = -C^-1 G,  B = -C^-1,  i_n = (q_n+1 - q_n) / h. Charge drawn lowers a node."""
    g, c = np.atleast_2d(g).astype(float), np.atleast_1d(c).astype(float)
    q_time, q_drawn = np.asarray(q_time, float), np.atleast_2d(q_drawn).astype(float)
    if not q_time[0] <= t <= q_time[-1]:
        raise ValueError(f"instant {t} outside the charge grid [{q_time[0]}, {q_time[-1]}]")
    a = -g / c[:, None]
    b = -np.diag(1 / c)
    v = np.zeros(c.size)
    for n in range(q_time.size - 1):
        h = min(q_time[n + 1], t) - q_time[n]
        if h <= 0:
            break
        i = (q_drawn[:, n + 1] - q_drawn[:, n]) / (q_time[n + 1] - q_time[n])
        phi = expm(a * h)
        v = phi @ v + np.linalg.solve(a, (phi - np.eye(c.size)) @ b @ i)
    return v


def ladder_network(blocks):
    """G and C of the ladder's fifteen taps: R_seg between neighbours, R_seg + rsrc from taps 1
    and 15 to the stiff references, Ctap at every tap."""
    gs = 1 / blocks["r_seg_ohm"]
    g = np.diag(np.full(N, 2 * gs)) - gs * (np.eye(N, k=1) + np.eye(N, k=-1))
    g_end = 1 / (blocks["r_seg_ohm"] + blocks["rsrc_ohm"])
    g[0, 0] = g[-1, -1] = gs + g_end
    return g, np.full(N, blocks["c_tap_f"])


def charge_at(table, delta):
    """A comparator's charges (from its tap, from its vin side) on the time grid, with vin delta
    LSB from its tap: linear in delta between the block run's points. A delta more than half an LSB
    outside them raises."""
    ds, q_tap, q_vin = table
    if not ds[0] - 0.5 <= delta <= ds[-1] + 0.5:
        raise ValueError(f"delta {delta:.3f} LSB outside the charge runs [{ds[0]}, {ds[-1]}]")
    d = min(max(delta, ds[0]), ds[-1])
    i = min(np.searchsorted(ds, d, side="right") - 1, ds.size - 2)
    w = (d - ds[i]) / (ds[i + 1] - ds[i])
    return (1 - w) * q_tap[i] + w * q_tap[i + 1], (1 - w) * q_vin[i] + w * q_vin[i + 1]


def kick(blocks, taps):
    """kick_k = dv_tap,k(t_ap,k) - dv_vin(t_ap,k), the two dips when comparator k samples.

    With vin at tap k, every comparator j draws its charges with vin - tap_j = (taps_k - taps_j)/LSB:
    its tap side from tap j into the ladder (R_seg, Ctap, R_seg + rsrc at both ends), its vin side
    from vin (rsrc, 15 Cvin). The comparator sees vin - vin_dip against tap - tap_dip, so its trip
    point moves by dv_tap - dv_vin (dv < 0 for a dip): T = tap + kick."""
    taps = np.asarray(taps, float)
    if taps.shape != (N,) or not np.all(np.isfinite(taps)):
        raise ValueError(f"want 15 finite taps, got {taps.shape}")
    g, c = ladder_network(blocks)
    g_vin, c_vin = np.array([[1 / blocks["rsrc_ohm"]]]), np.array([N * blocks["c_vin_f"]])
    q_time, tables, lsb = blocks["q_time_s"], blocks["q_tables"], blocks["lsb_v"]
    out = np.empty(N)
    for k in range(N):
        q_tap = np.empty((N, q_time.size))
        q_vin = np.zeros(q_time.size)
        for j in range(N):
            qt, qv = charge_at(tables[j], (taps[k] - taps[j]) / lsb)
            q_tap[j] = qt
            q_vin += qv
        t = blocks["t_ap_s"][k]
        dv_tap = step_response(g, c, q_time, q_tap, t)[k]
        dv_vin = step_response(g_vin, c_vin, q_time, q_vin[None, :], t)[0]
        out[k] = dv_tap - dv_vin
    return out


# ---------------------------------------------------------------------------
# conversion of the record

def inputs(blocks):
    """The record's input where comparator k samples it, [64, 15]: sample n at t0 + n tper + t_ap(k)
    of the coherent sine of measure.sine_samples as vin carries it, behind rsrc and the fifteen
    Cvin: a first-order low pass, tau = rsrc 15 Cvin, gain 1 / sqrt(1 + (w tau)^2) about
    midscale and phase -atan(w tau)."""
    w = 2 * np.pi * F_IN
    tau = blocks["rsrc_ohm"] * N * blocks["c_vin_f"]
    gain, lag = 1 / math.hypot(1, w * tau), math.atan(w * tau)
    mid = 0.5 * (blocks["refp_v"] + blocks["refn_v"])
    shift = w * np.asarray(blocks["t_ap_s"], float) - lag
    return np.stack([mid + gain * (measure.sine_samples(blocks["refp_v"], blocks["refn_v"],
                                                        phase=measure.SNDR_PHASE + s) - mid)
                     for s in shift], axis=-1)


def decision_time(blocks, overdrive):
    """t_dec = t0_k + tau ln(od_ref / |overdrive|), from the block run's fit."""
    return blocks["t0_s"] + blocks["tau_s"] * np.log(blocks["od_ref_v"] / np.abs(overdrive))


def convert(trips, blocks, rng):
    """Codes of the record and the count of late decisions: comparator k decides
    t_k = [vin(t0 + n tper + t_ap,k) + noise > T_k], noise ~ N(0, sigma_n); a decision whose
    t_dec exceeds the evaluate window is counted late (and kept); codes by the encoder's logic."""
    trips = np.asarray(trips, float)
    if trips.shape != (N,) or not np.all(np.isfinite(trips)):
        raise ValueError(f"want 15 finite trip points, got {trips!r}")
    od = inputs(blocks) + blocks["sigma_n_v"] * rng.standard_normal((measure.SNDR_POINTS, N)) - trips
    late = int(np.count_nonzero(decision_time(blocks, od) > blocks["window_s"]))
    return encode_array((od > 0).astype(np.uint8)), late


def instance_sndr(trips, blocks, rng):
    """SNDR of one instance's record (measure.sndr) and its late decisions."""
    codes, late = convert(trips, blocks, rng)
    return measure.sndr(codes, blocks["refp_v"], blocks["refn_v"]), late


def p5(values):
    """The 11th lowest of 200 values: the 5th percentile."""
    v = np.asarray(values, dtype=float)
    if v.shape != (INSTANCES,):
        raise ValueError(f"want {INSTANCES} values, got shape {v.shape}")
    if not np.all(np.isfinite(v)):
        raise ValueError("a value is NaN or infinite")
    return float(np.sort(v)[P5_RANK - 1])


# ---------------------------------------------------------------------------
# the 200 instances

def seed(signoff_seed, corner):
    """The instances' seed, from the mismatch sample's seed and the corner's name."""
    return [int(signoff_seed), zlib.crc32(corner.encode())]


def static_trips(blocks):
    """The ladder's systematic terms, [15] each: tap_k with rsrc, kick_k, their sum tap_k + kick_k;
    and the offset's mean at tap_k."""
    taps = taps_systematic(blocks)
    kick_v = kick(blocks, taps)
    return {"tap": taps, "kick": kick_v, "trip": taps + kick_v,
            "os_mean": np.polyval(blocks["os_coef"], taps)}


def run(blocks, rng, n=INSTANCES):
    """n instances T_ik = tap_k + e_lad,ik + os_ik + kick_k through the record: their SNDR, the
    5th percentile, the late decisions, and the static terms."""
    st = static_trips(blocks)
    e_lad = ladder_errors(blocks, rng, n)
    os = offsets(blocks["os_coef"], blocks["os_sigma_v"], st["tap"], rng, n)
    trips = st["tap"] + e_lad + os + st["kick"]
    sndr, late = np.empty(n), 0
    for i in range(n):
        sndr[i], late_i = instance_sndr(trips[i], blocks, rng)
        late += late_i
    if not np.all(np.isfinite(sndr)):
        raise ValueError("an instance's SNDR is not finite")
    return {"static": st, "trips": trips, "sndr_db": sndr, "late": late,
            "sndr_p5_db": p5(sndr) if n == INSTANCES else math.nan}
