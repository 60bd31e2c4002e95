# ----------------------------------------------------------------------------
# trim.py  LNA tank trim procedure
# ----------------------------------------------------------------------------

import math
import numbers
import sys
from collections.abc import Callable, Sequence
from dataclasses import dataclass

# Code 0 sets the highest tank centre, and every step up adds capacitance
CODES         = 8
TONE_HZ       = 2.442e9
MIN_SPREAD_DB = 0.5


class TrimError(ValueError):
    """A reading set that no code can be picked from."""


@dataclass(frozen=True)
class TrimResult:
    code: int
    at_end: bool
    readings: tuple[float, ...]


# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------

def _checked(code: int, value: object) -> float:
    if value is None:
        raise TrimError(f"code {code}: no reading")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"code {code}: reading {value!r} is not a number")
    amplitude = float(value)
    if not math.isfinite(amplitude):
        raise TrimError(f"code {code}: reading {amplitude} is not finite")
    if amplitude <= 0.0:
        raise TrimError(f"code {code}: reading {amplitude} is not positive")
    return amplitude


def pick(readings: Sequence[float]) -> TrimResult:
    """Pick the code with the largest baseband amplitude at the trim tone."""
    if isinstance(readings, (str, bytes)):
        raise TrimError(f"expected {CODES} readings, got {readings!r}")
    try:
        values = list(readings)
    except TypeError:
        raise TrimError(f"expected {CODES} readings, got {readings!r}") from None
    if len(values) != CODES:
        raise TrimError(f"expected {CODES} readings, one per code, got {len(values)}")
    amplitudes = tuple(_checked(code, value) for code, value in enumerate(values))

    # Best code, lower code on a tie
    best = 0
    for code in range(1, CODES):
        if amplitudes[code] > amplitudes[best]:
            best = code

    # Spread check
    others = [code for code in range(CODES) if code != best]
    weakest = min(others, key=lambda code: amplitudes[code])
    spread_db = 20.0 * math.log10(amplitudes[best] / amplitudes[weakest])
    if spread_db < MIN_SPREAD_DB:
        raise TrimError(
            f"readings span only {spread_db:.3f} dB from code {weakest} to code {best}, "
            f"under {MIN_SPREAD_DB} dB (dead LO or open input)"
        )

    return TrimResult(code=best, at_end=best in (0, CODES - 1), readings=amplitudes)


def run(read: Callable[[int], float]) -> TrimResult:
    """Read every code in order through read(code) and pick the best."""
    return pick([read(code) for code in range(CODES)])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

USAGE = f"usage: python3 -m keitrim.trim A0 A1 ... A{CODES - 1}"
HELP = f"""{USAGE}

Picks the tank code from {CODES} baseband amplitudes read with a {TONE_HZ / 1e9:g} GHz tone,
one per code from code 0 (highest tank centre) up. Prints the code and whether
it lies at either end of the range. Exits 2 on readings that no code can be
picked from: a missing, non-numeric, non-finite or non-positive reading, a
count other than {CODES}, or a spread under {MIN_SPREAD_DB} dB (dead LO or open input).
"""


def main(arguments: Sequence[str] | None = None) -> int:
    if arguments is None:
        arguments = sys.argv[1:]
    if any(text in ("-h", "--help") for text in arguments):
        print(HELP, end="")
        return 0

    readings = []
    for code, text in enumerate(arguments):
        try:
            readings.append(float(text))
        except ValueError:
            print(f"trim: code {code}: reading {text!r} is not a number", file=sys.stderr)
            print(USAGE, file=sys.stderr)
            return 2

    try:
        result = pick(readings)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        print(USAGE, file=sys.stderr)
        return 2

    print(f"code = {result.code}")
    print(f"at_end = {int(result.at_end)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
