"""Post script of the macro bench (benches/macro.sp): the extracted macro's 64-sample record at its
pins D3..D0 and its SNDR, and the samples whose code differs from the encoder model's code of the
thermometer that the hold latches held (the routed encoder against pyrac.encoder). Sample n is taken
at the rising edge t0 + n tper; t and the code are read in the middle of the precharge that follows.

Beside them, on the extraction (design review MR4): ckb's rising edge, 10 % to 90 % of VDDA (ckb is
the clock buffer's first inverter, on VDDA), at the end of each of the 64 evaluations, and its lead
over ck's falling edge (ck crossing VDDA/2 falling minus ckb crossing VDDA/2 rising), the slowest edge
and the least lead of the 64; and the encoder's mean power from VDDD over the 64 periods.
"""

import os

import numpy as np

from pyrac import benchio, measure, tables

T0, TPER, EVAL = 5e-6, 1e-6, 100e-9


def crossing(time, wave, level, rising, start, stop):
    """pyrac.tables.crossing's first crossing after start, which must come before stop (the end of
    this period's window), so that a missing edge is never read from the next period."""
    at = tables.crossing(time, wave, level, rising, after=start)
    if at >= stop:
        raise SystemExit(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V "
                         f"between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return at


def edges(plot, vdd):
    """ckb's 10-90 % rise and its lead over ck's fall at the end of each evaluation, in seconds."""
    time = np.real(measure.vector(plot, "time"))
    ckb = np.real(measure.vector(plot, "v(xmac.ckb)"))
    ck = np.real(measure.vector(plot, "v(xmac.xcore_ck)"))
    rise, lead = [], []
    for n in range(measure.SNDR_POINTS):
        start, stop = T0 + n * TPER + EVAL / 2, T0 + n * TPER + EVAL + 100e-9
        t10 = crossing(time, ckb, 0.1 * vdd, True, start, stop)
        t90 = crossing(time, ckb, 0.9 * vdd, True, t10, stop)
        t50 = crossing(time, ckb, 0.5 * vdd, True, t10, stop)
        rise.append(t90 - t10)
        lead.append(crossing(time, ck, 0.5 * vdd, False, start, stop) - t50)
    return np.array(rise), np.array(lead)


def encoder_power(plot, vddd):
    """Mean power from VDDD over the 64 periods (the source's current flows out of its + node)."""
    time = np.real(measure.vector(plot, "time"))
    current = -np.real(measure.vector(plot, "i(vddd)"))
    start, stop = T0, T0 + measure.SNDR_POINTS * TPER
    inside = (time >= start) & (time <= stop)
    return vddd * np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def main():
    plot, vdd = benchio.load("macro.raw"), benchio.vdd()
    vddd = os.environ.get("SIGNOFF_VDDD")      # the encoder's supply: the corner's param vddd
    if not vddd:
        raise SystemExit("SIGNOFF_VDDD is not set: the encoder's supply is needed for D3..D0's levels")
    vddd = float(vddd)
    after = T0 + np.arange(measure.SNDR_POINTS) * TPER + TPER / 2
    therm = benchio.bits(plot, [f"xmac.t{k}" for k in range(1, benchio.N + 1)], after, vdd)
    code = benchio.codes(plot, after, vddd)
    print(f"code_differences = {benchio.code_errors(therm, code)}")
    print("codes: " + " ".join(map(str, code)))
    print(f"sndr_db = {measure.sndr(code):.3f}")
    print(f"sndr_ideal_db = {measure.sndr(measure.ideal_codes()):.3f}")
    rise, lead = edges(plot, vdd)
    print(f"ckb_rise_ns = {rise.max() * 1e9:.3f}")
    print(f"ckb_lead_ns = {lead.min() * 1e9:.3f}")
    print(f"ckb_lead_max_ns = {lead.max() * 1e9:.3f}")
    print(f"encoder_uw = {encoder_power(plot, vddd) * 1e6:.4f}")


if __name__ == "__main__":
    main()
