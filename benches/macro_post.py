"""Post script of the macro bench (benches/macro.sp): the extracted macro's 64-sample record at its
pins D3..D0 and its SNDR, and the samples whose code differs from the encoder model's code of the
thermometer that the hold latches held (the routed encoder against pyrac.encoder). Sample n is taken
at the rising edge t0 + n tper; t and the code are read in the middle of the precharge that follows.
"""

import os

import numpy as np

from pyrac import benchio, measure

T0, TPER = 5e-6, 1e-6


def main():
    plot, vdd = benchio.load("macro.raw"), benchio.vdd()
    vddd = os.environ.get("SIGNOFF_VDDD")      # the encoder's supply: the corner's param vddd
    if not vddd:
        raise SystemExit("SIGNOFF_VDDD is not set: the encoder's supply is needed for D3..D0's levels")
    after = T0 + np.arange(measure.SNDR_POINTS) * TPER + TPER / 2
    therm = benchio.bits(plot, [f"xmac.t{k}" for k in range(1, benchio.N + 1)], after, vdd)
    code = benchio.codes(plot, after, float(vddd))
    print(f"code_differences = {benchio.code_errors(therm, code)}")
    print("codes: " + " ".join(map(str, code)))
    print(f"sndr_db = {measure.sndr(code):.3f}")
    print(f"sndr_ideal_db = {measure.sndr(measure.ideal_codes()):.3f}")


if __name__ == "__main__":
    main()
