"""Post script of the power bench (benches/power.sp): the converter's 64-sample coherent record of a
full-scale sine near Nyquist through the encoder, and its SNDR (PYRAC architecture, Measurement
definitions, SNDR). Sample n is taken at the rising edge t0 + n tper and read from the encoder's
register in the middle of the precharge that follows.
"""

import numpy as np

from pyrac import benchio, measure

T0, TPER = 5e-6, 1e-6


def main():
    plot, vdd = benchio.load("sine.raw"), benchio.vdd()
    after = T0 + np.arange(measure.SNDR_POINTS) * TPER + TPER / 2
    therm = benchio.thermometer(plot, after, vdd)
    code = benchio.codes(plot, after, vdd)
    print(f"code_errors = {benchio.code_errors(therm, code)}")
    print("codes: " + " ".join(map(str, code)))
    print(f"sndr_db = {measure.sndr(code):.3f}")
    print(f"sndr_ideal_db = {measure.sndr(measure.ideal_codes()):.3f}")


if __name__ == "__main__":
    main()
