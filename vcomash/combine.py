import math
import re
from dataclasses import dataclass
from pathlib import Path

from vcomash import design

SETTLING = 4          # valid conversions skipped after reset
MEASURED = 8          # conversions averaged


class CodesError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    n: int
    dsar: int
    dvco: int
    ovr: int


@dataclass(frozen=True)
class CodeError:
    error_pct: float      # |mean y - vin|, % of full scale
    mean_volts: float
    dsar_range: tuple
    dvco_range: tuple
    dsar_upper: int       # upper code of the SAR's two values, measured conversions
    dsar_upper_share: float
    dvco_mean: float      # levels, measured conversions


def read_codes(path):
    """Rows of a code log, one `n dsar dvco ovr` line a valid conversion, n counting from 0."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CodesError(f"{path}: {error.strerror}") from error

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            n, dsar, dvco, ovr = (int(field) for field in fields)
        except ValueError:
            raise CodesError(f"{path}:{number}: expected four integers `n dsar dvco ovr`") from None
        if n != len(rows):
            raise CodesError(f"{path}:{number}: conversion {n} where {len(rows)} was due")
        if not 0 <= dsar < 2 ** design.BITS or not -32 <= dvco <= 31 or ovr not in (0, 1):
            raise CodesError(f"{path}:{number}: value out of range")
        rows.append(Row(n, dsar, dvco, ovr))
    return rows


def read_vin(path):
    """Input of the bench in full-scale units, a single number in a file."""
    path = Path(path)
    try:
        fields = path.read_text().split()
    except OSError as error:
        raise CodesError(f"{path}: {error.strerror}") from error
    try:
        (vin,) = (float(field) for field in fields)
    except ValueError:
        raise CodesError(f"{path}: expected one number") from None
    if not math.isfinite(vin):
        raise CodesError(f"{path}: input is not finite")
    return vin


def combined(rows, n):
    """y[n] = alpha V(dsar[n]) + (dvco[n] - p dvco[n-1]) / G, in volts."""
    if n < 1:
        raise CodesError("y[n] needs dvco[n-1]")
    sar = design.ALPHA * design.sar_volts(rows[n].dsar)
    vco = (rows[n].dvco - design.P * rows[n - 1].dvco) / design.G_NOM
    return sar + vco


def upper_share(codes):
    """Upper code of the SAR's two values and the share of codes at it.

    The two values are the adjacent pair (c, c + 1) that holds the most codes; of equal pairs,
    the lower. A single code c is the upper of (c - 1, c). The share counts every code given,
    so codes outside the pair lower it.
    """
    codes = list(codes)
    if not codes:
        raise CodesError("no codes")
    held = {c: codes.count(c) + codes.count(c + 1) for c in range(min(codes) - 1, max(codes) + 1)}
    lower = max(held, key=lambda c: (held[c], -c))
    return lower + 1, codes.count(lower + 1) / len(codes)


def read_cpu_seconds(path):
    """Analysis CPU seconds of an ngspice run, from the last `rusage time` line of its log."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CodesError(f"{path}: {error.strerror}") from error
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", text, re.M)
    if not found:
        raise CodesError(f"{path}: no analysis time (rusage time after run)")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise CodesError(f"{path}: analysis time is not a number") from None
    if not math.isfinite(seconds) or seconds <= 0:
        raise CodesError(f"{path}: analysis time {seconds}")
    return seconds


def code_error(rows, vin):
    """Mean of y over the measured conversions against vin (full-scale units)."""
    used = SETTLING + MEASURED
    if len(rows) < used:
        raise CodesError(f"{len(rows)} valid conversions, {used} needed")
    if not math.isfinite(vin):
        raise CodesError("input is not finite")

    mean = sum(combined(rows, n) for n in range(SETTLING, used)) / MEASURED
    error = abs(mean - vin * design.FULL_SCALE) / design.FULL_SCALE * 100
    dsar = [row.dsar for row in rows[:used]]
    dvco = [row.dvco for row in rows[:used]]
    measured = rows[SETTLING:used]
    upper, share = upper_share(row.dsar for row in measured)
    dvco_mean = sum(row.dvco for row in measured) / MEASURED
    return CodeError(error, mean, (min(dsar), max(dsar)), (min(dvco), max(dvco)), upper, share, dvco_mean)
