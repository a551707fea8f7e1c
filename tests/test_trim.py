"""Trim procedure tests"""

import csv
import random
from pathlib import Path

import pytest

from trim import CODES, TrimError, majority, trim

CASES = Path(__file__).parent / "cases"


# Trim DAC level of each code in mV, the offset that the code adds, so that the comparator decides high when
# inp - inn + level > 0. Typed in from the comparator bench at typical on the schematic (level_00 to level_31,
# 0.28 V common mode, no mismatch; the table in doc/notes/core.md): fine steps of about 0.35 mV from code 1 to
# code 30 and one coarse step at each end.
LEVELS_MV = [
    -36.17, -5.08, -4.73, -4.38, -4.03, -3.67, -3.32, -2.97, -2.62, -2.27, -1.92, -1.56, -1.22, -0.86, -0.51, -0.15,
    0.19, 0.54, 0.89, 1.24, 1.59, 1.95, 2.30, 2.65, 3.00, 3.35, 3.70, 4.05, 4.41, 4.76, 5.11, 36.20,
]


def level_mv(code):
    """Trim DAC level of the cell at typical."""
    return LEVELS_MV[code]


class StubComparator:
    def __init__(self, offset_mv, flipped=False, noise_mv=0.0, seed=1):
        self.offset_mv = offset_mv
        self.flipped = flipped
        self.noise_mv = noise_mv
        self.random = random.Random(seed)
        self.runs = 0

    def decisions(self, code, count):
        self.runs += 1
        out = []
        for _ in range(count):
            total = level_mv(code) + self.offset_mv + self.random.gauss(0.0, self.noise_mv)
            out.append(int(total > 0) ^ int(self.flipped))
        return out


class ScriptedComparator:
    """Returns the given result for every code after a working first call."""

    def __init__(self, result, after=1):
        self.result = result
        self.after = after
        self.calls = 0

    def decisions(self, code, count):
        self.calls += 1
        if self.calls <= self.after:
            return [0] * count
        if isinstance(self.result, Exception):
            raise self.result
        return self.result(count) if callable(self.result) else self.result


def quiet(_):
    pass


def read_cases():
    with open(CASES / "trim_offsets.csv") as handle:
        return [(float(row["offset_mv"]), row["flipped"] == "1", row["code"]) for row in csv.DictReader(handle)]


def test_levels_are_the_cells():
    print("checking the stub's level table")
    assert len(LEVELS_MV) == CODES
    assert level_mv(15) < 0 < level_mv(16)
    assert level_mv(1) < -4.5 and level_mv(30) > 4.5
    assert level_mv(0) < -20 and level_mv(31) > 20
    assert all(level_mv(code + 1) > level_mv(code) for code in range(CODES - 1))
    assert max(level_mv(code + 1) - level_mv(code) for code in range(1, CODES - 2)) <= 0.4


@pytest.mark.parametrize("offset_mv,flipped,code", read_cases())
def test_known_offsets(offset_mv, flipped, code):
    print(f"trimming a stub with {offset_mv} mV, flipped={flipped}")
    if code == "refused":
        with pytest.raises(TrimError, match="beyond the fine segment"):
            trim(StubComparator(offset_mv, flipped), strobes=3, report=quiet)
        return
    result = trim(StubComparator(offset_mv, flipped), strobes=3, report=quiet)
    assert result.code == int(code)
    assert result.flipped == flipped
    residual = level_mv(result.code) + offset_mv
    assert residual <= 0
    if abs(offset_mv) < 4.5:
        assert residual > -0.4


def test_both_signs_move_the_code_apart():
    print("trimming +2 mV and -2 mV stubs")
    plus = trim(StubComparator(2.0), strobes=3, report=quiet).code
    minus = trim(StubComparator(-2.0), strobes=3, report=quiet).code
    assert plus == 9
    assert minus == 21


def test_comparator_noise_refuses_few_parts():
    print("trimming 200 stubs with 0.23 mV rms of seeded noise, seed 7")
    draw = random.Random(7)
    trimmed = 0
    worst = 0.0
    for index in range(200):
        offset = draw.uniform(-4.5, 4.5)
        stub = StubComparator(offset, flipped=bool(index % 2), noise_mv=0.23, seed=index)
        try:
            result = trim(stub, strobes=5, report=quiet)
        except TrimError:
            continue
        trimmed += 1
        worst = max(worst, abs(level_mv(result.code) + offset))
    print(f"{trimmed} of 200 trimmed, worst residual {worst:.3f} mV")
    assert trimmed >= 196
    assert worst < 1.0


class AlternatingComparator:
    """Decides 0 and 1 on alternate runs, whatever the code."""

    def __init__(self):
        self.runs = 0

    def decisions(self, code, count):
        self.runs += 1
        return [(self.runs + 1) % 2] * count


def test_contradicting_comparator_is_refused():
    print("trimming a comparator that contradicts itself")
    with pytest.raises(TrimError, match="refused"):
        trim(AlternatingComparator(), strobes=3, report=quiet)


def test_checks_read_one_below_and_two_above():
    print("checking which codes are read again")
    result = trim(StubComparator(1.0), strobes=3, report=quiet)
    checked = [code for code, _, _ in result.trials[-2:]]
    assert checked == [result.code - 1, result.code + 2]


def test_checks_stay_inside_the_codes():
    print("trimming offsets at both ends of the fine segment")
    for offset, expected in ((5.0, 1), (-5.0, 29)):
        result = trim(StubComparator(offset), strobes=3, report=quiet)
        checked = [code for code, _, _ in result.trials[-2:]]
        assert result.code == expected
        assert all(0 <= code < CODES for code in checked)


def test_run_count():
    print("counting comparator runs")
    stub = StubComparator(1.0)
    trim(stub, strobes=3, report=quiet)
    assert stub.runs == 9


def sweep_mv():
    """Offsets from -20 to +20 mV in 0.1 mV steps."""
    return [step / 10 for step in range(-200, 201)]


def inside_fine_segment(offset_mv):
    """Whether the threshold lies between two fine levels, codes 1 to 30."""
    return -level_mv(CODES - 2) < offset_mv < -level_mv(1)


def expected_code(offset_mv):
    """Highest code whose trimmed offset is below zero."""
    return max(code for code in range(CODES) if level_mv(code) + offset_mv <= 0)


@pytest.mark.parametrize("flipped", [False, True])
def test_offsets_across_the_range(flipped):
    print(f"trimming stubs from -20 to +20 mV in 0.1 mV steps, flipped={flipped}")
    accepted = 0
    misses = []
    for offset in sweep_mv():
        try:
            result = trim(StubComparator(offset, flipped), strobes=5, report=quiet)
        except TrimError:
            if inside_fine_segment(offset):
                misses.append(f"{offset:+.1f} mV refused inside the fine segment")
            continue
        accepted += 1
        residual = level_mv(result.code) + offset
        if abs(residual) > 1.0:
            misses.append(f"{offset:+.1f} mV given code {result.code}, residual {residual:+.2f} mV")
        elif result.code != expected_code(offset):
            misses.append(f"{offset:+.1f} mV given code {result.code}, not {expected_code(offset)}")
    print(f"{accepted} of {len(sweep_mv())} accepted, {len(misses)} misses")
    for miss in misses[:10]:
        print(f"  {miss}")
    assert accepted > 0
    assert not misses


def test_offset_outside_range_fails():
    print("trimming a stub beyond the range")
    with pytest.raises(TrimError, match="outside the trim range"):
        trim(StubComparator(40.0), strobes=3, report=quiet)
    with pytest.raises(TrimError, match="outside the trim range"):
        trim(StubComparator(-40.0, flipped=True), strobes=3, report=quiet)


@pytest.mark.parametrize("result", [
    None,
    lambda count: [0] * (count - 1),
    lambda count: [2] * count,
    lambda count: [0.5] * count,
    lambda count: ["1"] * count,
    lambda count: [True] * count,
    lambda count: [None] * count,
])
def test_missing_or_garbled_decision_fails(result):
    print(f"feeding a bad result: {result}")
    with pytest.raises(TrimError):
        trim(ScriptedComparator(result), strobes=3, report=quiet)


def test_crashed_run_fails():
    print("feeding a crashed run")
    with pytest.raises(TrimError, match="failed"):
        trim(ScriptedComparator(RuntimeError("ngspice stopped")), strobes=3, report=quiet)


def test_majority():
    print("checking the majority vote")
    assert majority([1, 0, 1]) == 1
    assert majority([0, 0, 1]) == 0
    assert majority([0, 1, 0, 1, 1]) == 1
    with pytest.raises(TrimError):
        majority([1, 0])
    with pytest.raises(TrimError):
        majority([])
