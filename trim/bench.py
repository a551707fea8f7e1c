"""Trim command bench"""

import ctypes
import os
import re
import sys
from pathlib import Path

from trim.procedure import CODES, TrimError, trim

TRIM_SUPPLY = 1.2
TRIM_TEMP = 27
# One strobe a code. The tester's majority of several strobes is there for noise, which a transient run does not
# have, and three strobes made a sample cost about 40% more.
STROBES = 1
COMMON_MODES = (0.05, 0.45)
FORCE_OHMS = 1000
PERIOD = 0.5
# A compare tracks for 0.5 us after 0.4 us of precharge. At slow_cold the boosted gate of a hold switch reaches only
# 1.2 to 1.5 V, and with the 0.15 us of the 2 MHz clock two samples of 30 left hb short of sense, which moved their
# residual at 0.45 V by about 3 mV. The product tracks for 5 us.
COMPARE_PERIOD = 0.9
COMPARE_LOW = 0.495
STEP = 0.75

DECK = """trim bench
.include "{header}"
.include "{netlist}"
.include "{root}/spice/core.spice"
.param supply={supply}
.param edge=5n

* supplies and bias
vvdd vdd 0 {{supply}}
vvss vss 0 0
ven en_source 0 {{supply}}
ren en_source en 1k
xbias vdd vss en nbias pbias bias

* sensor in trim mode, rectifier idle
vtrim_mode trim_mode_source 0 {{supply}}
rtrim_mode trim_mode_source trim_mode 1k
vbypass bypass_source 0 {{supply}}
rbypass bypass_source bypass 1k
rrgnd rgnd vss 1k
xsensor vdd vss rgnd sense bypass trim_mode nbias pbias sensor

* tester force on sense, stepped between the two tracking phases of a compare, open while trimming
vcm cm 0 0.25
vdiff diff 0 0
bforce force 0 v = v(cm) + v(diff) / 2 - v(diff) * min(max((time - {step}u) / 5n, 0), 1)
rforce force sense 1e12

* compare clock, high at the start so that the first tracking phase is boosted
vclk clk_source 0 pulse({{supply}} 0 0.1u {{edge}} {{edge}} {compare_low}u {compare_period}u)
rclk clk_source clk 200
xtiming vdd vss clk nbias pbias strobe lclk timing

* phase and both step with the force
vphase_level phase_level 0 0
bphase phase_source 0 v = v(phase_level) * min(max((time - {step}u) / 5n, 0), 1)
rphase phase_source phase 1k
vboth_early both_early 0 0
vboth_late both_late 0 0
bboth both_source 0 v = v(both_early) + (v(both_late) - v(both_early)) * min(max((time - {step}u) / 5n, 0), 1)
rboth both_source both 1k
{trim_pins}
xcore vdd vss sense clk phase both strobe trim0 trim1 trim2 trim3 trim4 nbias pbias decision core
cdecision decision 0 1p

* The comparator resolves tens of microvolts of input into under a millivolt on its integration nodes, and the
* default truncation error moved a residual by 0.5 mV. A tighter reltol did as well but lost an operating point.
.option trtol=1
.end
"""

FAILURE = re.compile(r"((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|Undefined parameter|Unable to open|cannot open|"
                     r"Too (few|many) parameters")


class SimulationError(Exception):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


OUTPUT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One libngspice session, so the mismatch draw stays the same for every run."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.fresh = []
        self.exited = None
        self.runs = 0
        self.fallbacks = 0
        self.library = ctypes.CDLL("libngspice.so")
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self._output = OUTPUT(self._on_output)
        self._exit = EXIT(self._on_exit)
        self.library.ngSpice_Init(self._output, self._output, self._exit, None, None, None, None)

    def _on_output(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        self.log.flush()
        self.fresh.append(line)
        return 0

    def _on_exit(self, status, unload, quitting, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        self.fresh = []
        code = self.library.ngSpice_Command(text.encode())
        failed = [index for index, line in enumerate(self.fresh) if FAILURE.search(line)]
        if code != 0 or failed or self.exited is not None:
            said = " ".join(self.fresh[failed[0]:failed[0] + 3]) if failed else f"return code {code}"
            raise SimulationError(f"'{text}' failed: {said}")

    def knows(self, device):
        self.fresh = []
        self.library.ngSpice_Command(f"devhelp {device}".encode())
        return any(device.upper() in line for line in self.fresh)

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"vector {name} is missing")
        return info.contents.real[:info.contents.length]

    def transient(self, stop_us):
        # Limit the step to 1 ns, because with 10 ns steps the integration can miss the latch regeneration and
        # leave both outputs near 0.33 V.
        self.runs += 1
        try:
            self.command(f"tran 1n {stop_us}u")
        except SimulationError as error:
            self.retry(error, stop_us)
        time = self.vector("time")
        if time[-1] < stop_us * 1e-6 * 0.999:
            raise SimulationError(f"the transient stopped at {time[-1]:.3g} s of {stop_us} us")
        return time

    def retry(self, error, stop_us):
        # A run that stops with a timestep too small often passes on a finer grid.
        if "too small" not in str(error):
            raise error
        print(f"trim: run {self.runs} stopped with a timestep too small, retried with a 0.5 ns step", flush=True)
        try:
            self.command(f"tran 0.5n {stop_us}u")
            return
        except SimulationError as again:
            if "Transient op failed" not in str(again):
                raise

        # The operating point of this core needs ngspice's transient start when gmin and source stepping fail,
        # and at trtol=1 that start can stop too. Run it once more at the default truncation tolerance.
        print(f"trim: run {self.runs} lost its operating point at trtol=1, run at the default trtol", flush=True)
        self.fallbacks += 1
        self.command("option trtol=7")
        try:
            self.command(f"tran 1n {stop_us}u")
        finally:
            self.command("option trtol=1")

    def values_between(self, time, name, start_us, stop_us):
        values = self.vector(name)
        window = [value for moment, value in zip(time, values) if start_us * 1e-6 <= moment <= stop_us * 1e-6]
        if not window:
            raise SimulationError(f"{name} has no samples from {start_us} to {stop_us} us")
        return window

    def minimum(self, time, name, start_us, stop_us):
        return min(self.values_between(time, name, start_us, stop_us))

    def sample(self, time, name, at_us):
        values = self.vector(name)
        at = at_us * 1e-6
        for index in range(1, len(time)):
            if time[index] >= at:
                share = (at - time[index - 1]) / (time[index] - time[index - 1])
                return values[index - 1] + share * (values[index] - values[index - 1])
        raise SimulationError(f"{name} has no sample at {at_us} us")


class Bench:
    def __init__(self, session, supply, temp):
        self.session = session
        self.supply = supply
        self.settings = {}
        self.condition(supply, temp)

    def condition(self, supply, temp):
        self.supply = supply
        self.session.command(f"alterparam supply={supply}")
        self.session.command("reset")
        self.session.command(f"option temp={temp}")
        for name, value in self.settings.items():
            self._alter(name, value)

    def _alter(self, name, value):
        if name == "vclk":
            # Start low while trimming, so that the operating point has both capacitors on sense, with rising edges
            # at 0.25 us and every 0.5 us. Start high for a compare, so that ha first tracks with a boosted gate,
            # from 0.1 to 0.6 us, and hb alone from 1.0 to 1.5 us.
            if value == "low":
                start, delay, width, period = 0, 0.25, 0.345, PERIOD
            else:
                start, delay, width, period = self.supply, 0.1, COMPARE_LOW, COMPARE_PERIOD
            pulse = f"{start} {self.supply - start} {delay}u 5n 5n {width}u {period}u"
            self.session.command(f"alter @vclk[pulse] = [ {pulse} ]")
        elif name.startswith("r"):
            self.session.command(f"alter {name} = {value}")
        else:
            self.session.command(f"alter {name} dc = {value}")

    def set(self, **values):
        for name, value in values.items():
            self.settings[name] = value
            self._alter(name, value)

    def code(self, code):
        self.set(**{f"vtrim{bit}": self.supply * ((code >> bit) & 1) for bit in range(5)})

    def level(self, value, name):
        # A level between 20% and 80% of the supply is no decision.
        if value > 0.8 * self.supply:
            return 1
        if value < 0.2 * self.supply:
            return 0
        raise TrimError(f"{name} sits at {value:.3f} V, neither 0 nor 1")

    def read(self, time, at_us, name):
        # A strobe still high at the read has not finished its decision.
        if self.session.sample(time, "strobe", at_us) > 0.2 * self.supply:
            raise TrimError(f"{name} at {at_us} us is read during the strobe")

        # Check that this strobe regenerated, so that the decision is not an old one. Both latch outputs are
        # precharged to vdd between strobes, and a decision pulls one of them to vss.
        start = at_us - 0.45
        lowest = min(self.session.minimum(time, f"xcore.xcomparator.{node}", start, at_us) for node in ("outp", "outn"))
        if lowest > 0.5 * self.supply:
            raise TrimError(f"{name} at {at_us} us: the strobe did not regenerate, the output latch kept its old state")
        return self.level(self.session.sample(time, "decision", at_us), name)

    def decisions(self, code, count):
        """Decisions with both hold capacitors tracking sense together, as in trim_test."""
        self.code(code)
        self.set(vboth_early=self.supply, vboth_late=self.supply, vphase_level=0, rforce=1e12, vclk="low")
        # Skip the first strobe. The operating point can leave a hold switch off until a falling clock edge
        # boosts its gate, and on the extracted core one sample held 35 mV between the capacitors until then.
        time = self.session.transient(0.25 + PERIOD * (count + 1))

        # check that trim mode puts sense inside its range
        sense = self.session.sample(time, "sense", 0.2)
        if not 0.05 <= sense <= 0.45:
            raise TrimError(f"sense sits at {sense:.3f} V in trim mode, outside 0.05 to 0.45 V")
        return [self.read(time, 0.7 + PERIOD * (strobe + 1), f"decision {strobe + 1} at code {code}")
                for strobe in range(count)]

    def compare(self, difference):
        """Both capacitors take the first level, then hb alone takes the second, and the comparator decides."""
        self.set(vdiff=difference)
        # The strobe after the 1.5 us edge ends within 0.24 us at the slowest corner, crossed ones included.
        edge = 0.1 + COMPARE_PERIOD + COMPARE_LOW + 0.005
        time = self.session.transient(edge + 0.3)
        held = self.session.sample(time, "xcore.ha", edge + 0.03) - self.session.sample(time, "xcore.hb", edge + 0.03)
        return self.read(time, edge + 0.3, "decision"), held

    def offset(self, code, common_mode, span, steps):
        """Input-referred offset by bisection, from the held difference at the two bracketing decisions."""
        self.code(code)
        self.set(vboth_early=self.supply, vboth_late=0, vphase_level=self.supply, rforce=FORCE_OHMS, vcm=common_mode,
                 vclk="high")
        low = high = None
        bottom, top = -span, span
        for _ in range(steps):
            middle = (bottom + top) / 2
            decision, held = self.compare(middle)
            if decision:
                top, high = middle, held
            else:
                bottom, low = middle, held

        # check an end that the bisection never decided
        if high is None:
            decision, high = self.compare(span)
            if not decision:
                return None
        if low is None:
            decision, low = self.compare(-span)
            if decision:
                return None
        return -(low + high) / 2


def measure_offset(bench, code, common_mode, spans):
    for span, steps in spans:
        offset = bench.offset(code, common_mode, span, steps)
        if offset is not None:
            return offset
    raise TrimError(f"offset at code {code} and {common_mode} V lies beyond {spans[-1][0] * 1e3:.0f} mV")


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    supply = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # write the deck
    if not re.search(r"(?im)^\.subckt\s+sensor\b", netlist.read_text()):
        raise TrimError(f"{netlist} has no sensor cell")
    pins = "\n".join(f"vtrim{bit} trim{bit}_source 0 0\nrtrim{bit} trim{bit}_source trim{bit} 1k" for bit in range(5))
    deck = folder / "trim.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=root, supply=supply, trim_pins=pins, step=STEP,
                                compare_low=COMPARE_LOW, compare_period=COMPARE_PERIOD))
    print(f"trim: deck {deck}", flush=True)

    session = Session(folder / "ngspice.log")
    session.command("set num_threads=1")

    # load the kit's device models when no start-up file did
    if not session.knows("psp103va"):
        for model in sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi")):
            session.command(f"osdi {model}")
    session.command(f"source {deck}")

    # trim at 27 C and 1.2 V
    bench = Bench(session, TRIM_SUPPLY, TRIM_TEMP)
    result = trim(bench, strobes=STROBES, report=lambda text: print(text, flush=True))
    print(f"trim: code {result.code} after {session.runs} runs", flush=True)

    # measure at the corner
    bench.condition(supply, temp)
    # Bisect within a span that holds nearly every sample, and widen it only for a sample beyond.
    untrimmed = measure_offset(bench, CODES // 2, 0.25, [(4e-3, 5), (30e-3, 8)])
    print(f"trim: untrimmed offset {untrimmed * 1e3:.3f} mV at code {CODES // 2}", flush=True)
    residuals = []
    for common_mode in COMMON_MODES:
        residual = measure_offset(bench, result.code, common_mode, [(1e-3, 4), (16e-3, 8)])
        print(f"trim: residual {residual * 1e3:.3f} mV at {common_mode} V", flush=True)
        residuals.append(residual)
    worst = max(residuals, key=abs)

    print(f"code = {result.code}")
    print(f"untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"residual_mv = {worst * 1e3:.4f}")
    print(f"runs = {session.runs}")
    print(f"trtol_fallbacks = {session.fallbacks}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrimError) as error:
        print(f"trim bench failed: {error}", flush=True)
        sys.exit(1)
