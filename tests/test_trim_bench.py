"""Trim bench retries"""

import pytest

from trim.bench import Session, SimulationError


class ScriptedSession(Session):
    """A session whose ngspice commands fail as scripted, without libngspice."""

    def __init__(self, failures, stop_s=1.2e-6):
        self.runs = 0
        self.fallbacks = 0
        self.failures = dict(failures)
        self.commands = []
        self.stop_s = stop_s

    def command(self, text):
        self.commands.append(text)
        attempt = sum(1 for sent in self.commands if sent.startswith("tran"))
        if text.startswith("tran") and attempt in self.failures:
            raise SimulationError(f"'{text}' failed: {self.failures[attempt]}")

    def vector(self, name):
        assert name == "time"
        return [0.0, self.stop_s / 2, self.stop_s]


TOO_SMALL = "stderr Error: Timestep too small"
OP_LOST = "stderr Error: Transient op failed, timestep too small"


def test_a_run_that_passes_is_not_repeated():
    print("running a transient that passes")
    session = ScriptedSession({})
    session.transient(1.2)
    assert session.commands == ["tran 1n 1.2u"]
    assert (session.runs, session.fallbacks) == (1, 0)


def test_a_timestep_too_small_is_retried_on_a_finer_grid():
    print("running a transient that stops once")
    session = ScriptedSession({1: TOO_SMALL})
    session.transient(1.2)
    assert session.commands == ["tran 1n 1.2u", "tran 0.5n 1.2u"]
    assert session.fallbacks == 0


def test_a_lost_operating_point_runs_once_at_the_default_trtol():
    print("running a transient whose operating point is lost at trtol=1")
    session = ScriptedSession({1: OP_LOST, 2: OP_LOST})
    session.transient(1.2)
    assert session.commands == ["tran 1n 1.2u", "tran 0.5n 1.2u", "option trtol=7", "tran 1n 1.2u", "option trtol=1"]
    assert session.fallbacks == 1


@pytest.mark.parametrize("failures", [
    {1: "stderr Error: singular matrix"},
    {1: TOO_SMALL, 2: "stderr Error: singular matrix"},
    {1: OP_LOST, 2: OP_LOST, 3: OP_LOST},
])
def test_other_failures_fail(failures):
    print(f"running a transient that fails as {failures}")
    session = ScriptedSession(failures)
    with pytest.raises(SimulationError):
        session.transient(1.2)
    if "option trtol=7" in session.commands:
        assert session.commands[-1] == "option trtol=1"


def test_a_transient_that_stops_short_fails():
    print("running a transient that ends early")
    session = ScriptedSession({}, stop_s=1.0e-6)
    with pytest.raises(SimulationError, match="stopped at"):
        session.transient(1.2)
