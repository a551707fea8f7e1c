"""Trim search"""

from dataclasses import dataclass, field

BITS = 5
CODES = 1 << BITS


class TrimError(Exception):
    pass


@dataclass
class TrimResult:
    code: int
    flipped: bool
    trials: list = field(default_factory=list)


def majority(decisions):
    if not decisions or len(decisions) % 2 == 0:
        raise TrimError(f"a majority needs an odd number of decisions, got {len(decisions)}")
    ones = sum(decisions)
    return int(2 * ones > len(decisions))


def _read(comparator, code, strobes, log):
    # A crashed run, a missing decision or a value other than 0 or 1 ends the trim.
    try:
        raw = comparator.decisions(code, strobes)
    except TrimError:
        raise
    except Exception as error:
        raise TrimError(f"the comparator run at code {code} failed: {error}") from error
    if raw is None:
        raise TrimError(f"no decisions at code {code}")
    raw = list(raw)
    if len(raw) != strobes:
        raise TrimError(f"{len(raw)} decisions at code {code}, expected {strobes}")
    for value in raw:
        if isinstance(value, bool) or not isinstance(value, int) or value not in (0, 1):
            raise TrimError(f"decision {value!r} at code {code} is neither 0 nor 1")
    vote = majority(raw)
    log.append((code, raw, vote))
    return vote


def trim(comparator, strobes=5, report=print):
    """Binary-search trim[4:0] from decisions with the comparator inputs equal.

    comparator.decisions(code, count) returns count decisions taken at that code.
    """
    trials = []

    # find the polarity from the two end codes
    low = _read(comparator, 0, strobes, trials)
    high = _read(comparator, CODES - 1, strobes, trials)
    if low == high:
        raise TrimError(f"both end codes decide {low}: the offset is outside the trim range")
    flipped = low == 1
    report(f"trim: end codes decide {low} and {high}, polarity {'flipped' if flipped else 'normal'}")

    # set each bit from the MSB while the trimmed offset stays below zero
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        decision = _read(comparator, trial, strobes, trials) ^ flipped
        if decision == 0:
            code = trial
        report(f"trim: bit {bit} at code {trial} decides {decision}, code now {code}")

    # Codes 0 and 31 are the coarse levels. A threshold next to either lies beyond the fine
    # segment, where no code trims the part, however far beyond it is.
    if code in (0, CODES - 2):
        raise TrimError(f"code {code} refused: the offset lies beyond the fine segment, between code {code} and {code + 1}")

    # Read the codes one below and two above again. The threshold lies between the found
    # code and the next, so those two would refuse good parts on noise alone.
    below = code - 1
    above = code + 2
    low = _read(comparator, below, strobes, trials) ^ flipped
    high = _read(comparator, above, strobes, trials) ^ flipped
    report(f"trim: check codes {below} and {above} decide {low} and {high}")
    if (low, high) != (0, 1):
        raise TrimError(f"code {code} refused: codes {below} and {above} decide {low} and {high}, not 0 and 1")
    return TrimResult(code, flipped, trials)
