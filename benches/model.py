"""PYRAC model bench: block runs of the slice at the corner and mismatch sample, then 200 model
instances. Every figure is printed at the end, and only when all of them were measured in this run.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from pyrac import blockruns, model

N = 15


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model bench: {name} is not set")
    return value


def figures(blocks, result):
    """(label, value) of every figure the bench prints."""
    lsb = blocks["lsb_v"]
    st = result["static"]
    out = [("r_seg_kohm", blocks["r_seg_ohm"] / 1e3),
           ("r_seg_sigma_pct", 100 * blocks["sigma_r"]),
           ("tap_sigma_mv", 1e3 * np.max(model.tap_sigma(blocks))),
           ("c_tap_pf", blocks["c_tap_f"] * 1e12),
           ("c_vin_pf", blocks["c_vin_f"] * 1e12),
           ("os_sigma_mv", blocks["os_sigma_v"] * 1e3),
           ("os_fit_c2_v_inv", blocks["os_coef"][0]),
           ("os_fit_c1", blocks["os_coef"][1]),
           ("os_fit_c0_mv", blocks["os_coef"][2] * 1e3),
           ("noise_estimate_mv", blocks["sigma_n_v"] * 1e3),
           ("noise_t_int_ns", blocks["t_int_s"] * 1e9),
           ("t_dec_tau_ns", blocks["tau_s"] * 1e9),
           ("t_dec_fit_points", blocks["fit_points"])]
    for i in range(N):
        out += [(f"os_mean_mv_tap{i + 1}", 1e3 * st["os_mean"][i]),
                (f"q_fc_tap{i + 1}", 1e15 * blocks["q_c"][i]),
                (f"t_ap_ns_tap{i + 1}", 1e9 * blocks["t_ap_s"][i]),
                (f"t_dec_1mv_ns_tap{i + 1}", 1e9 * blocks["t0_s"][i])]
    for i in range(N):
        out += [(f"tap_mv_tap{i + 1}", 1e3 * st["tap"][i]),
                (f"tap_lsb_tap{i + 1}", (st["tap"][i] - blocks["refn_v"]) / lsb),
                (f"kick_mv_tap{i + 1}", 1e3 * st["kick"][i]),
                (f"kick_lsb_tap{i + 1}", st["kick"][i] / lsb),
                (f"static_trip_mv_tap{i + 1}", 1e3 * st["trip"][i]),
                (f"static_trip_lsb_tap{i + 1}", (st["trip"][i] - blocks["refn_v"]) / lsb)]
    out += [("kick_max_lsb", np.max(np.abs(st["kick"])) / lsb),
            ("block_transients", blocks["transients"]),
            ("instances", result["sndr_db"].size),
            ("sndr_median_db", float(np.median(result["sndr_db"]))),
            ("late_decisions", result["late"]),
            ("sndr_p5_db", result["sndr_p5_db"])]
    for label, value in out:
        if not np.isfinite(value):
            raise ValueError(f"{label} is {value}")
    return out


def main():
    work = Path(env("SIGNOFF_DIR"))
    blocks = blockruns.dynamic_terms(work, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"),
                                     float(env("SIGNOFF_VDD")), float(env("SIGNOFF_REFP")),
                                     float(env("SIGNOFF_REFN")), float(env("SIGNOFF_RSRC")))
    blocks["os_coef"], blocks["os_sigma_v"] = model.offset_fit(blocks["tap_v"], blocks["offset_v"])
    rng = np.random.default_rng(model.seed(env("SIGNOFF_SEED"), env("SIGNOFF_CORNER")))
    result = model.run(blocks, rng)
    lines = [f"{label} = {value:.6g}" for label, value in figures(blocks, result)]
    print("block runs of the slice at this corner and sample; noise_estimate_mv is a .noise "
          "estimate; static_trip is tap_k with rsrc plus kick_k, without offsets")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    lines.append(f"core_seconds = {sum(u.ru_utime + u.ru_stime for u in used):.1f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (blockruns.BlockRunError, ValueError, KeyError, OSError) as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        sys.exit(1)
