"""The model's parameters from one run of kaistep_analog, and the comparator's noise deck."""
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from kaistep.ngshared import Ngspice, SimulationError, Source, batch, with_cells

ROOT = Path(__file__).resolve().parent.parent
FULL_SCALE = 1024
LSB = 2.0 / FULL_SCALE
GROUPS = [str(bit) for bit in range(8, -1, -1)] + ["d"]      # MSB first, dummy last
LINE_EDGE = 0.3e-9                # the controller's output bridges
CLOCK_EDGE = 0.5e-9
# Each comparison of the bisection resets and evaluates for half a clock period each, as in a
# conversion. The drawn comparator takes 12 ns at 0.5 mV at ss_cold, and the bisection's last
# steps are under 0.05 mV, so a 15 ns evaluation left it undecided (design notes).
DECISION_PERIOD = 62.5e-9
SETTLE = {"8": 40e-9, "7": 40e-9}   # each group's edge, to well under 0.01 LSB at ss_cold
SETTLE_SMALL = 24e-9
COUPLING = 100e-15                # bench capacitor from each bisection source to its top plate
BISECTION_SPAN = 0.024            # V either side of zero at the top plates, 7.7 offset sigmas
BISECTIONS = 9
BISECTION_RELTOL = 1e-4


@dataclass
class Steps:
    """Top-plate steps (V) of each side's ten groups moved from VCM, MSB first and the dummy last."""
    topp: list
    topn: list
    swing_p: float                # bottom-plate move of the P side's groups (VREFP - VCM)
    swing_n: float                # and of the N side's (VREFM - VCM)
    coupling_p: float = 0.0       # top-plate share of the bench's coupling capacitor, each side
    coupling_n: float = 0.0


def normalise(steps):
    """Weights (LSB of the 10-bit code, each side summing to 1024) and gains of both sides.

    Each weight is 1024 times its step over the sum of the side's ten steps, so the top-plate
    parasitic divides out as it does in the converter. The gain is the sum of the steps over the
    bottom-plate swing, with the bench's coupling capacitor taken back out of the top plate.
    """
    weights, gains = [], []
    for side, swing, coupling in ((steps.topp, steps.swing_p, steps.coupling_p),
                                  (steps.topn, steps.swing_n, steps.coupling_n)):
        if len(side) != len(GROUPS):
            raise ValueError(f"{len(side)} steps a side, {len(GROUPS)} expected")
        total = sum(side)
        if swing == 0 or total / swing <= 0:
            raise ValueError("the steps do not follow the bottom-plate swing")
        if any(step / total <= 0 for step in side):
            raise ValueError("a group's step has the wrong sign")
        weights.append([FULL_SCALE * step / total for step in side])
        gains.append(total / swing / (1 - coupling))
    return weights, gains


def offset_at_input(top_offset, gains):
    """The comparator's offset at the top plates, referred to the input by the array's gain."""
    return top_offset / (sum(gains) / len(gains))


# PARAMETER RUN
def _analog_lines():
    return (ROOT / "spice" / "kaistep_analog.spice").read_text().splitlines()


def _start_lines():
    """The converter decks' precharged start, named for kaistep_analog at the top level."""
    text = (ROOT / "benches" / "precharge.spice").read_text()
    return text.replace("xcore.xanalog.", "xanalog.").replace("v(xcore.cmp)", "v(cmp)").splitlines()


class ParameterRun:
    """kaistep_analog alone in one ngspice process, its controller lines driven by sources."""

    LINES = (["track", "topsw", "hiz", "chgen", "cmpen"]
             + [f"up{group}" for group in GROUPS] + [f"dn{group}" for group in GROUPS])

    def __init__(self, header, netlist, folder, vdd, vcm, vrefp, vrefm, end=1.6e-6):
        self.folder = Path(folder)
        self.vdd, self.vcm, self.vrefp, self.vrefm = vdd, vcm, vrefp, vrefm
        self.sources = {f"v{line}": Source(0.0, LINE_EDGE) for line in self.LINES}
        self.sources["vclk"] = Source(vdd, CLOCK_EDGE)
        self.sources["vbisp"] = Source(0.0, LINE_EDGE)
        self.sources["vbisn"] = Source(0.0, LINE_EDGE)
        lines = ["* kaistep_analog parameter run", f".include {header}", f".include {netlist}",
                 *_analog_lines(),
                 # Supplies, references and inputs as in the converter decks.
                 "vvdda vdda_s 0 {vdd}", "rvdda vdda_s vdda 10",
                 "vvrefp vrefp_s 0 {vrefp}", "rvrefp vrefp_s vrefp 10",
                 "vvrefm vrefm_s 0 {vrefm}", "rvrefm vrefm_s vrefm 10",
                 "vvcm vcm_s 0 {vcm}", "rvcm vcm_s vcm 10",
                 "vinp in_p 0 {vcm}", "rinp in_p inp 1k", "vinn in_n 0 {vcm}", "rinn in_n inn 1k",
                 "vclk clk_s 0 dc 0 external", "rclk clk_s clk 50",
                 *[f"v{line} {line} 0 dc 0 external" for line in self.LINES],
                 # The bisection moves the floating top plates through these bench capacitors.
                 "vbisp bisp 0 dc 0 external", f"cbisp bisp topp {COUPLING:g}",
                 "vbisn bisn 0 dc 0 external", f"cbisn bisn topn {COUPLING:g}",
                 "xanalog vdda 0 vrefp vrefm vcm inp inn topp topn clk track topsw hiz chgen cmpen",
                 "+ " + " ".join(f"up{group}" for group in GROUPS),
                 "+ " + " ".join(f"dn{group}" for group in GROUPS) + " cmp kaistep_analog",
                 *_start_lines(),
                 ".options klu method=gear",
                 ".save v(topp) v(topn) v(cmp)",
                 # The converter decks' step: at 2 ns the weights came out 15 % wrong (design notes).
                 f".tran 1n {end:.6e}", ".end"]
        self.spice = Ngspice(self.folder / "parameters.log", self.sources)
        self.spice.command("set num_threads=1")
        self.spice.load(lines)
        self.started = False
        self.now = 0.0

    def _set(self, line, high, time):
        self.sources[f"v{line}"].set(time, self.vdd if high else 0.0)

    def _at(self, time):
        self.spice.run_to(time, first=not self.started)
        self.started = True
        return self.spice.last("v(topp)"), self.spice.last("v(topn)")

    def sample(self):
        """Tracks the input at VCM from power-down, samples it and puts every bottom plate on VCM.

        The lines follow the controller's order on wake-up: TOPSW, HIZ, CHGEN and TRACK rise
        together, TOPSW falls at the sampling instant, TRACK half a cycle later and HIZ after that.
        """
        for line in ("topsw", "hiz", "chgen", "track"):
            self._set(line, True, 10e-9)
        self._set("topsw", False, 70e-9)
        self._set("track", False, 100e-9)
        self._set("hiz", False, 130e-9)
        self._set("cmpen", True, 130e-9)
        self.now = 150e-9

    def steps(self):
        """Each group moved once from VCM, on both sides at once, by its UP and DN lines in turn.

        Successive groups move in opposite directions, so the floating top plates stay within
        about 0.25 V of where they sampled, as in a conversion. Each step is scaled to the move of
        its side's UP line (P to VREFP, N to VREFM). Every group then returns to VCM.
        """
        topp, topn, settling = [], [], []
        before = self._at(self.now)
        up_p, up_n = self.vrefp - self.vcm, self.vrefm - self.vcm
        for index, group in enumerate(GROUPS):
            settle = SETTLE.get(group, SETTLE_SMALL)
            line, scale = ("up", 1.0) if index % 2 == 0 else ("dn", up_p / up_n)
            self._set(f"{line}{group}", True, self.now)
            half = self._at(self.now + settle / 2)
            moved = self._at(self.now + settle - 1e-9)
            topp.append((moved[0] - before[0]) * scale)
            topn.append((moved[1] - before[1]) * scale)
            settling.append(max(abs(moved[0] - half[0]), abs(moved[1] - half[1])))
            before = moved
            self.now += settle
        for group in GROUPS:
            self._set(f"up{group}", False, self.now)
            self._set(f"dn{group}", False, self.now)
        self.now += SETTLE["8"]

        # The coupling capacitors' own share of each top plate, from a 1 V step of their sources.
        before = self._at(self.now)
        self.sources["vbisp"].set(self.now, 1.0)
        self.sources["vbisn"].set(self.now, 1.0)
        moved = self._at(self.now + SETTLE_SMALL - 1e-9)
        self.sources["vbisp"].set(self.now + SETTLE_SMALL, 0.0)
        self.sources["vbisn"].set(self.now + SETTLE_SMALL, 0.0)
        after = self._at(self.now + 2 * SETTLE_SMALL - 1e-9)
        coupling = [moved[side] - (before[side] + after[side]) / 2 for side in (0, 1)]
        self.now += 2 * SETTLE_SMALL
        return Steps(topp, topn, up_p, up_n, *coupling), settling

    def _decide(self, differential):
        """One comparison with the bisection sources apart by `differential` volts.

        The level is set at the start of the reset phase (CLK high); returns the top plates'
        differential V(TOPN) - V(TOPP) just before CLK falls, and the latched decision.
        """
        start = self.now
        self.sources["vclk"].set(start, self.vdd)
        self.sources["vbisp"].set(start + 2e-9, -differential / 2)
        self.sources["vbisn"].set(start + 2e-9, differential / 2)
        fall = start + DECISION_PERIOD / 2
        self.sources["vclk"].set(fall, 0.0)
        # The reset phase runs at the default tolerance and the evaluation at the bisection's.
        self.spice.command("option reltol=1e-3")
        topp, topn = self._at(fall - 1e-9)
        self.spice.command(f"option reltol={BISECTION_RELTOL:g}")
        self._at(start + DECISION_PERIOD - 2e-9)
        level = self.spice.last("v(cmp)")
        if 0.2 * self.vdd <= level <= 0.8 * self.vdd:
            raise SimulationError(f"the comparator's output is undecided at {level:.3f} V")
        self.now = start + DECISION_PERIOD
        return topn - topp, int(level > self.vdd / 2)

    def offset(self, coupling):
        """The top-plate differential at which the decision turns, by bisection (volts).

        The sources' span is the top plates' span over their coupling share. Its ends are not
        decided themselves, so both ends of the last bracket must have been decided, or the offset
        lies outside the span and the run fails.
        """
        share = sum(coupling) / 2
        low, high = -BISECTION_SPAN / share, BISECTION_SPAN / share
        low_top = high_top = None
        # The steps are charge moves and read the same at the default tolerance, but a decision
        # on a fraction of a millivolt is set by the integration error there (design notes).
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            top, decision = self._decide(middle)
            if decision:
                high, high_top = middle, top
            else:
                low, low_top = middle, top
        if low_top is None or high_top is None:
            raise SimulationError(f"every decision of the bisection was {int(low_top is None)}: the offset lies "
                                  f"outside +-{BISECTION_SPAN * 1e3:.0f} mV at the top plates")
        return (low_top + high_top) / 2, abs(high_top - low_top)


# MODEL PARAMETERS
def measure(header, netlist, folder, vdd, vcm, vrefp, vrefm, source):
    """The model's parameters from one parameter run and the noise deck, on this header and netlist.

    Returns the parameters and a report of the run (steps, settling, offset bracket, CPU time).
    """
    from kaistep.model import Parameters

    started = time.process_time()
    run = ParameterRun(header, netlist, folder, vdd, vcm, vrefp, vrefm)
    run.sample()
    steps, settling = run.steps()
    weights, gains = normalise(steps)
    top_offset, bracket = run.offset([steps.coupling_p, steps.coupling_n])
    seconds = time.process_time() - started
    noise_mv = comparator_noise(header, netlist, folder)
    gain = sum(gains) / len(gains)
    parameters = Parameters(source=source, vcm=vcm, vrefp=vrefp, vrefm=vrefm, gain_p=gains[0], gain_n=gains[1],
                            weights_p=tuple(weights[0]), weights_n=tuple(weights[1]),
                            offset_v=offset_at_input(top_offset, gains), noise_v=noise_mv * 1e-3 / gain)
    report = {"steps": steps, "settling": settling, "top_offset": top_offset, "bracket": bracket,
              "noise_mv": noise_mv, "seconds": seconds}
    return parameters, report


def print_report(parameters, report):
    steps = report["steps"]
    for side, values in (("P", steps.topp), ("N", steps.topn)):
        print(f"{side} top-plate steps (mV), MSB first, dummy last: " + " ".join(f"{value * 1e3:.4f}" for value in values))
    print("largest change over the second half of each step (mV): "
          + " ".join(f"{value * 1e3:.4f}" for value in report["settling"]))
    print(f"coupling share of the bisection capacitors: P {steps.coupling_p:.5f}, N {steps.coupling_n:.5f}")
    print(f"comparator offset at the top plates {report['top_offset'] * 1e3:+.4f} mV "
          f"(bracket {report['bracket'] * 1e3:.4f} mV)")
    print(f"comparator noise at its input {report['noise_mv']:.4f} mV")
    print(f"parameter run: {report['seconds']:.1f} s of CPU time")
    print_parameters(parameters)


def print_parameters(parameters):
    """The model's parameters, offset and noise referred to the input."""
    print(f"model parameters from: {parameters.source}")
    for side in "PN":
        print(f"{side} weights: " + " ".join(f"{weight:.4f}" for weight in parameters.weights(side)))
    print(f"gains P {parameters.gain_p:.5f} N {parameters.gain_n:.5f}")
    print(f"offset {parameters.offset_v * 1e3:+.4f} mV ({parameters.offset_v / LSB:+.3f} LSB), "
          f"noise {parameters.noise_v * 1e3:.4f} mV rms ({parameters.noise_v / LSB:.3f} LSB)")


# NOISE
def comparator_noise(header, netlist, folder):
    """The comparator_noise deck run again at this header's corner and on this netlist: its noise_mv.

    The deck holds both integration nodes at one bias and refuses an unbalance of 5 mV, which a
    mismatch sample can exceed, so it runs on nominal devices: the header's mismatch switch is
    turned off in a copy.
    """
    text = Path(header).read_text()
    nominal = re.sub(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)1\b", r"\g<1>0", text)
    noise_header = Path(folder).resolve() / "noise_header.spice"
    noise_header.write_text(nominal)
    log = batch(folder, "comparator_noise", with_cells(ROOT / "benches" / "comparator_noise.sp", noise_header, netlist))
    found = re.findall(r"(?m)^noise_mv\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise SimulationError(f"the noise deck printed noise_mv {len(found)} times")
    return float(found[0])


def measure_in_child(header, netlist, folder, vdd, vcm, vrefp, vrefm, source):
    """measure() in a process of its own, for a bench whose process holds libngspice already.

    Returns the parameters and the child's printed report.
    """
    from kaistep.model import Parameters

    folder = Path(folder).resolve() / "parameter_run"
    folder.mkdir(exist_ok=True)
    command = [sys.executable, "-m", "kaistep.parameters", str(Path(header).resolve()), str(Path(netlist).resolve()),
               str(folder), *(f"{value:g}" for value in (vdd, vcm, vrefp, vrefm)), source]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    (folder / "parameter_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"the parameter run failed (exit {run.returncode}), see {folder / 'parameter_run.log'}")
    return Parameters.read(folder / "parameters.txt"), run.stdout


if __name__ == "__main__":
    header, netlist, folder, *levels, source = sys.argv[1:]
    parameters, report = measure(header, netlist, folder, *(float(level) for level in levels), source)
    parameters.write(Path(folder) / "parameters.txt")
    print_report(parameters, report)
