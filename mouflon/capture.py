"""Captured ADC outputs, and figures that a deck prints"""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from mouflon import model

BITS = 6
COLUMNS = 1 + 2 * BITS
HIGH_FRACTION = 0.7
LOW_FRACTION = 0.3


class Capture(NamedTuple):
    time: np.ndarray
    codes: np.ndarray
    decided: np.ndarray
    mid_levels: int = 0


def between_levels(volts, vdd):
    """True where a level is neither above 70% nor below 30% of vdd."""
    return ~((volts > HIGH_FRACTION * vdd) | (volts < LOW_FRACTION * vdd))


def logic_levels(volts, vdd):
    """1 above 70% of vdd, 0 below 30%; anything between is an error."""
    garbled = between_levels(volts, vdd)
    if np.any(garbled):
        row, column = np.argwhere(garbled)[0]
        raise ValueError(f"level {volts[row, column]:.3f} V in row {row + 1} is neither 0 nor 1")
    return (volts > HIGH_FRACTION * vdd).astype(int)


def read_rows(path, columns=COLUMNS):
    """Numeric rows of a capture file, '#' lines skipped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"can't read capture file {path}: {error}") from error

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error

    if not rows:
        raise ValueError(f"{path} holds no samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a non-finite value")
    return table


def read_bits(path, vdd, mid_level_undecided=False):
    """Codes (offset binary, d5 the MSB) and decided flags dec5..dec0 per row.

    Each row is "time d5 d4 d3 d2 d1 d0 dec5 dec4 dec3 dec2 dec1 dec0" in
    seconds and volts. d5 is 1 when vinp > vinn. A level between 30 % and 70 %
    of vdd is an error, unless mid_level_undecided is set: then that bit reads
    as undecided, its value is taken against vdd/2, and mid_levels counts it.
    """
    table = read_rows(path)
    return bits_from_levels(table[:, 0], table[:, 1:], vdd, mid_level_undecided)


def bits_from_levels(time, levels, vdd, mid_level_undecided=False):
    """Codes and decided flags from levels d5 .. d0, dec5 .. dec0 in volts, one row a conversion,
    read as read_bits reads a capture file."""
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[1] != 2 * BITS or levels.shape[0] == 0:
        raise ValueError(f"expected rows of {2 * BITS} levels, got an array of shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a level is not finite")

    mid = between_levels(levels, vdd)
    if mid_level_undecided:
        bits = (levels[:, :BITS] > vdd / 2).astype(int)
        decided = (levels[:, BITS:] > vdd / 2) & ~mid[:, :BITS] & ~mid[:, BITS:]
    else:
        bits = logic_levels(levels[:, :BITS], vdd)
        decided = logic_levels(levels[:, BITS:], vdd).astype(bool)
    weights = 2 ** np.arange(BITS - 1, -1, -1)
    return Capture(time=np.asarray(time, dtype=float), codes=bits @ weights, decided=decided,
                   mid_levels=int(np.count_nonzero(mid)) if mid_level_undecided else 0)


def register_codes(codes, decided):
    """Codes as the output register sar_out gives them, from captured codes (d5 the MSB) and
    decided flags (dec5 first)."""
    codes = np.asarray(codes)
    decided = np.asarray(decided, dtype=bool)
    if decided.ndim != 2 or decided.shape != (codes.size, BITS):
        raise ValueError(f"expected {BITS} decided flags for each of {codes.size} codes, got {decided.shape}")
    bits = np.array([(codes >> k) & 1 for k in range(BITS)], dtype=bool)
    return model.output_codes(bits, decided[:, ::-1].T)


class Register(NamedTuple):
    codes: np.ndarray
    valid: np.ndarray
    meta: np.ndarray


def register_from_levels(levels, vdd):
    """Codes, VALID and META from levels code5 .. code0, valid, meta in volts, one row a conversion."""
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[1] != BITS + 2 or levels.shape[0] == 0:
        raise ValueError(f"expected rows of {BITS + 2} levels, got an array of shape {levels.shape}")
    levels = logic_levels(levels, vdd)
    weights = 2 ** np.arange(BITS - 1, -1, -1)
    return Register(codes=levels[:, :BITS] @ weights, valid=levels[:, BITS].astype(bool),
                    meta=levels[:, BITS + 1].astype(bool))


def printed_figure(path, name):
    """The first value that a deck's log prints as 'name = value'; a missing or garbled one fails."""
    text = Path(path).read_text()
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise ValueError(f"{path}: no {name} line")
    try:
        return float(match.group(1))
    except ValueError:
        raise ValueError(f"{path}: {name} is not a number ({match.group(1)})") from None
