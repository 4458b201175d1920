"""Post script of the array's kickback bench (benches/kick.sp): kick_lsb from the run's kick.raw
(PYRAC architecture, Measurement definitions, kick_lsb), and a check that the array decided.

Ten clocks from t0 = 5 us, one a microsecond; the taps are read 1 ns before each of the eleven rising
edges t0 + n tper (n = 0 .. 10, the last at the end of the run) against their values 1 ns before t0,
the end of the clock-stopped settling. The hold latches are read 300 ns after each of the ten edges;
comparator k must hold vin > tap k as they stood 1 ns before the edge, except where vin is within
LSB/4 of the tap (there either state is a decision). A latch off its rails, or a wrong decision,
prints no kick_lsb: an array that does not convert has no kickback figure.
"""

import numpy as np

from pyrac import benchio, measure

T0, TPER, NCLK = 5e-6, 1e-6, 10
LSB = measure.LSB
N = benchio.N


def main():
    plot, vdd = benchio.load("kick.raw"), benchio.vdd()
    edges = T0 + np.arange(NCLK + 1) * TPER
    taps = [f"xarr.tap{k}" for k in range(1, N + 1)]
    before = np.stack([benchio.volts(plot, tap, edges - 1e-9) for tap in taps], axis=-1)
    settled = np.array([benchio.volts(plot, tap, [T0 - 1e-9])[0] for tap in taps])
    # decisions of the ten evaluations against vin and the taps at their sampling edge
    vin = benchio.volts(plot, "vin", edges[:-1] - 1e-9)
    therm = benchio.thermometer(plot, edges[:-1] + 300e-9, vdd)
    above = vin[:, None] - before[:-1]
    clear = np.abs(above) > LSB / 4
    wrong = clear & (therm != (above > 0))
    print(f"wrong_decisions = {int(np.count_nonzero(wrong))}")
    for n, row in enumerate(therm):
        print(f"clock {n}: vin {vin[n] * 1e3:.2f} mV, ones {int(row.sum())}"
              + "".join(f", comparator {k + 1} wrong" for k in np.flatnonzero(wrong[n])))
    kick, edge, tap = measure.kick_worst(before, settled)
    print(f"kick_edge = {edge}")
    print(f"kick_tap = {tap + 1}")
    print(f"kick_mv = {kick * LSB * 1e3:.4f}")
    if np.any(wrong):
        raise SystemExit("the array decided wrongly: no kick_lsb")
    print(f"kick_lsb = {kick:.5f}")


if __name__ == "__main__":
    main()
