"""Post script of the ramp bench (benches/ramp.sp): trip points, DNL, INL, kickback and the dips at
the decision, from the run's ramp.raw (PYRAC architecture, Measurement definitions).

Step n (0..135) of vin is refn - LSB/2 + n LSB/8; its evaluation starts at t0 + n tper. The hold
latches and the encoder's register are read in the middle of the precharge that follows. A
comparator that never trips leaves dnl_lsb and inl_lsb unprinted.
"""

import numpy as np

from pyrac import benchio, measure

T0, TPER, NSTEP = 5e-6, 1e-6, 136
REFP, REFN = measure.REFP, measure.REFN
LSB = measure.LSB
N = benchio.N


def main():
    plot, vdd = benchio.load("ramp.raw"), benchio.vdd()
    n = np.arange(NSTEP)
    edges = T0 + n * TPER
    vin = REFN - LSB / 2 + n * LSB / 8
    after = edges + TPER / 2
    therm = benchio.thermometer(plot, after, vdd)
    code = benchio.codes(plot, after, vdd)
    trips, nonmono = measure.trip_points(vin, therm)
    print(f"nonmonotone_steps = {nonmono}")
    print(f"code_errors = {benchio.code_errors(therm, code)}")
    missing = measure.missing_codes(code)
    print("missing: " + (" ".join(map(str, missing)) or "none"))
    print(f"missing_codes = {len(missing)}")
    print(f"tripped = {int(np.count_nonzero(np.isfinite(trips)))}")
    for k, trip in enumerate(trips, 1):
        if np.isfinite(trip):
            print(f"trip{k}_mv = {trip * 1e3:.4f}")
            print(f"trip{k}_err_lsb = {(trip - (REFN + k * LSB)) / LSB:.4f}")
    if np.all(np.isfinite(trips)):
        line = measure.dnl_inl(trips)
        print(f"dnl_lsb = {line['dnl_lsb']:.4f}")
        print(f"inl_lsb = {line['inl_lsb']:.4f}")
        print(f"gain = {line['gain']:.5f}")
        print(f"offset_lsb = {line['offset_lsb']:.4f}")
    # kickback: each tap 1 ns before every rising edge against its value at the end of settling
    taps = [f"xdut.xarr.tap{k}" for k in range(1, N + 1)]
    before = np.stack([benchio.volts(plot, tap, edges - 1e-9) for tap in taps], axis=-1)
    settled = np.array([benchio.volts(plot, tap, [T0 - 1e-9])[0] for tap in taps])
    print(f"kick_lsb = {measure.kick_lsb(before, settled):.5f}")
    # dips at the decision: vin and each tap at edge + 5 ns against 1 ns before the edge (DR2)
    at = edges + 5e-9
    vin_dip = benchio.volts(plot, "vin", edges - 1e-9) - benchio.volts(plot, "vin", at)
    tap_dip = before - np.stack([benchio.volts(plot, tap, at) for tap in taps], axis=-1)
    print(f"vin_dip_mv = {np.max(vin_dip) * 1e3:.3f}")
    print(f"tap_dip_mv = {np.max(tap_dip) * 1e3:.3f}")
    # what comparator k decides on is the difference of the two dips, in the cycles where vin is
    # within one LSB of its tap
    near = np.abs(vin[:, None] - (REFN + np.arange(1, N + 1) * LSB)[None, :]) < LSB
    diff = np.abs(vin_dip[:, None] - tap_dip)[near]
    print(f"dip_difference_mv = {np.max(diff) * 1e3:.3f}")


if __name__ == "__main__":
    main()
