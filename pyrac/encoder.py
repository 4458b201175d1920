"""Bit-true model of the PYRAC encoder, rtl/pyrac_encoder.sv.

PYRAC architecture, Blocks and ports:

    c[k] = maj(t[k-1], t[k], t[k+1]),  k = 1..15,  t[0] = 1, t[16] = 0
    h[k] = c[k] & ~c[k+1],             c[16] = 0
    code = OR over k of (h[k] ? k : 0)

The register is not modelled: encode() gives the code that the register
takes at a rising edge of ckb while rst_n is high. rst_n low clears it to 0
at once, with or without a clock.

A thermometer is given either as a sequence of 15 bits t1..t15, t1 first
(tap 1, the lowest comparator), or as an int bit mask whose bit k-1 is t[k]
(so k ones, t1..tk, is the mask 2**k - 1).
"""

import argparse
from pathlib import Path

import numpy as np

N = 15  # comparators, t1..t15


def maj(a, b, c):
    """Majority of three bits (works on ints and on numpy arrays)."""
    return (a & b) | (a & c) | (b & c)


def therm_bits(therm):
    """t1..t15 as a list of 15 ints 0/1, from a sequence or an int mask."""
    if isinstance(therm, (int, np.integer)) and not isinstance(therm, bool):
        mask = int(therm)
        if not 0 <= mask < 1 << N:
            raise ValueError(f"thermometer mask {mask} is not 15 bits")
        return [(mask >> (k - 1)) & 1 for k in range(1, N + 1)]
    bits = [int(b) for b in therm]
    if len(bits) != N or any(b not in (0, 1) for b in bits):
        raise ValueError(f"thermometer must be 15 bits 0/1, t1 first: {therm!r}")
    return bits


def encode(therm):
    """Code 0..15 of one thermometer (15 bits t1 first, or an int mask)."""
    t = [1] + therm_bits(therm) + [0]                  # t[0] .. t[16]
    c = [None] + [maj(t[k - 1], t[k], t[k + 1]) for k in range(1, N + 1)] + [0]
    h = [None] + [c[k] & (1 - c[k + 1]) for k in range(1, N + 1)]
    code = 0
    for k in range(1, N + 1):
        code |= k if h[k] else 0
    return code


def bits_from_mask(mask):
    """Int masks (any shape) to thermometer bits, shape (..., 15), t1 first."""
    mask = np.asarray(mask, dtype=np.int64)
    if np.any((mask < 0) | (mask >= 1 << N)):
        raise ValueError("thermometer masks must be 15 bits")
    return ((mask[..., None] >> np.arange(N)) & 1).astype(np.uint8)


def encode_array(therm):
    """Vectorised encode(): bits of shape (..., 15), t1 first -> codes (...)."""
    t = np.asarray(therm)
    if t.shape[-1:] != (N,) or np.any((t != 0) & (t != 1)):
        raise ValueError("thermometer array must have a last axis of 15 bits 0/1")
    t = t.astype(np.uint8)
    one = np.ones(t.shape[:-1] + (1,), dtype=np.uint8)
    t = np.concatenate([one, t, 0 * one], axis=-1)                 # t[0] .. t[16]
    c = maj(t[..., :-2], t[..., 1:-1], t[..., 2:])                 # c[1] .. c[15]
    c_up = np.concatenate([c[..., 1:], 0 * one], axis=-1)          # c[2] .. c[16]
    h = c & (1 - c_up)                                             # h[1] .. h[15]
    k = np.arange(1, N + 1, dtype=np.uint8)
    return np.bitwise_or.reduce(h * k, axis=-1).astype(np.int64)


def thermometer(k):
    """The ideal thermometer of k ones (t1..tk = 1), as 15 bits t1 first."""
    if not 0 <= k <= N:
        raise ValueError(f"k = {k} is outside 0..15")
    return [1] * k + [0] * (N - k)


def write_table(path):
    """The code of every thermometer mask 0 .. 2**15 - 1 in mask order, one hex digit a line."""
    codes = encode_array(bits_from_mask(np.arange(1 << N)))
    Path(path).write_text("".join(f"{code:x}\n" for code in codes))
    return len(codes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the encoder model's table of every thermometer")
    parser.add_argument("--table", required=True, help="file to write")
    args = parser.parse_args(argv)
    write_table(args.table)


if __name__ == "__main__":
    main()
