# PYRAC crossing trials

Run of 2026-12-24 08:55 UTC to 09:08 UTC, by `make crossings`, on commit 86971c9, the tree clean.
Content of what the runs read, at the start (sha256 over the files, first 12 digits): cells b1c68b780c07, pyrac a8864d22a366, benches/decision.sp 3550080e93e6, benches/kick.sp 72e625227eba, benches/kick_post.py 6c996dbd4e44, benches/noise.sp 144493da3128, benches/leakage.sp e66463b276ba, benches/slice_in_array.inc 238dec3d3f0a, signoff/pyrac.toml cf4c6b542520, signoff/pyrac.limits.toml 284eca938fd7, signoff/pyrac_array.limits.toml 24ff186efced, scripts/crossings.toml 9b5f6efae90d, build/gds d175a9205a6f.
Each bench ran once at each crossing: `signoff sim scripts/crossings.toml BENCH --corner CORNER -j 1`, on the
netlists that signoff names in the last column ('Configured netlists': the drawn cells' extraction),
nominal devices (no mismatch sample). The limits
are the locked rows' (pyrac.limits.toml; kick: the array's kickback row, pyrac_array.limits.toml);
the design targets are PYRAC architecture's (decision: Layout, L3; kick and noise: Error budget).
A run that gave no figure is a failure, with signoff's words. Not a sign-off: outside CI.
No source file changed while the runs went on.

| crossing | process, supply, temperature, passives |
|---|---|
| slow | ss, 1.08 V, 0 C, wcs passives |
| ff_lowv | ff, 1.08 V, 70 C, bcs passives |
| ff_wcs | ff, 1.32 V, 70 C, wcs passives |
| ss_bcs | ss, 1.08 V, 0 C, bcs passives |

| crossing | bench | figure | value | limit | design target | row | target | netlists |
|---|---|---|---|---|---|---|---|---|
| slow | decision | t_resolve_ns | 28.75 ns | at most 50 ns | at most 42 ns | pass | met | Configured netlists |
| slow | kick | kick_lsb | 0.02185 LSB | at most 0.1 LSB | at most 0.032 LSB | pass | met | Configured netlists |
| slow | noise | noise_mv | 0.09674 mV | at most 1 mV (stretch) | at most 0.6 mV | pass (stretch) | met | Configured netlists |
| slow | leakage | leak_na | 1.103 nA | at most 50 nA (stretch) | none set | pass (stretch) | - | Configured netlists |
| ff_lowv | decision | t_resolve_ns | 32.86 ns | at most 50 ns | at most 42 ns | pass | met | Configured netlists |
| ff_lowv | kick | kick_lsb | 0.00283 LSB | at most 0.1 LSB | at most 0.032 LSB | pass | met | Configured netlists |
| ff_lowv | noise | noise_mv | 0.1069 mV | at most 1 mV (stretch) | at most 0.6 mV | pass (stretch) | met | Configured netlists |
| ff_lowv | leakage | leak_na | 36.86 nA | at most 50 nA (stretch) | none set | pass (stretch) | - | Configured netlists |
| ff_wcs | decision | t_resolve_ns | 30.12 ns | at most 50 ns | at most 42 ns | pass | met | Configured netlists |
| ff_wcs | kick | kick_lsb | 0.01903 LSB | at most 0.1 LSB | at most 0.032 LSB | pass | met | Configured netlists |
| ff_wcs | noise | noise_mv | 0.1261 mV | at most 1 mV (stretch) | at most 0.6 mV | pass (stretch) | met | Configured netlists |
| ff_wcs | leakage | leak_na | 55.01 nA | at most 50 nA (stretch) | none set | MISS (stretch) | - | Configured netlists |
| ss_bcs | decision | t_resolve_ns | 28.75 ns | at most 50 ns | at most 42 ns | pass | met | Configured netlists |
| ss_bcs | kick | kick_lsb | 0.00453 LSB | at most 0.1 LSB | at most 0.032 LSB | pass | met | Configured netlists |
| ss_bcs | noise | noise_mv | 0.09538 mV | at most 1 mV (stretch) | at most 0.6 mV | pass (stretch) | met | Configured netlists |
| ss_bcs | leakage | leak_na | 1.103 nA | at most 50 nA (stretch) | none set | pass (stretch) | - | Configured netlists |

Every one of the 16 runs gave its figure.
