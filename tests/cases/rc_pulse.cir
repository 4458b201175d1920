* PYRAC test input: ideal RC low-pass driven by a pulse, for the raw-file
* reader's test (tests/test_measure.py). Ideal elements only, no kit models.
* tau = R1 C1 = 1 ns; the AC response is 1/(1 + j 2 pi f tau).
V1 in 0 PULSE(0 1 1n 1n 1n 10n 20n) AC 1
R1 in out 1k
C1 out 0 1p
.ac dec 2 1meg 1g
.tran 0.1n 40n
.end
