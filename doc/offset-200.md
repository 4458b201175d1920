# PYRAC comparator offset, 200 fixed-seed mismatch instances at tt

Written by scripts/offset_spread.py from `make offset200` (`signoff sim signoff/pyrac.toml offset --corner tt --samples 200`), 2026-12-25 09:30 UTC, commit 7eedf3c; signoff: tt, sigma of 200 samples. The slice is the one that the configuration gives (extracted where drawn). Offset: the trip point minus the tap, by bisection to 15 uV (PYRAC architecture, Measurement definitions).

| tap | mean mV | sigma mV | least mV | greatest mV |
|---|---|---|---|---|
| 15 | +0.553 | 1.946 | -4.299 | +6.116 |
| 8 | +0.462 | 1.588 | -3.230 | +5.911 |
| 1 | +0.388 | 1.534 | -3.201 | +5.808 |

The row's figure, tap 15: sigma 1.946 mV of 200 samples (signoff's). Its 95 % interval for normal samples is 1.77 to 2.16 mV; a 40-sample estimate, the row's count, of the same sigma would fall within about 1.52 to 2.38 mV (chi-square interval of a sample sigma). The row's limit is 3.5 mV; the design target before layout 2.9 mV and the error budget's 2.2 mV.
