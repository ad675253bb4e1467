"""The whole converter in one ngspice process, stepped one conversion at a time."""
import os
import re
from pathlib import Path

from kaistep.ngshared import Ngspice, SimulationError, Source

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 62.5e-9
CYCLES = 16
# PD falls at 90 ns and is released through two flops; conversion 0 starts at this edge.
FIRST_CONVERSION = 281.25e-9
LSB = 2.0 / 1024
DIGITAL_EDGE = 0.5e-9
ANALOG_EDGE = 2e-9
SAVED = ["v(dec)", "v(done)", *[f"v(code{bit})" for bit in range(9, -1, -1)]]
COMPARISON_CYCLES = range(5, 15)


def core_lines(folder):
    """kaistep_core with the controller's wrapper and kaistep_analog, the controller linked into `folder`.

    ngspice lowers the case of the path in sim_args, so the model file is reached by a short link.
    """
    model = ROOT / "build" / "rtl" / "kaistep_sar.vvp"
    if not model.is_file():
        raise SimulationError(f"{model} is missing: run make rtl")
    link = Path(folder) / "cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(model)
    lines = []
    for name in ("kaistep_ctrl.spice", "kaistep_analog.spice", "kaistep_core.spice"):
        text = (ROOT / "spice" / name).read_text()
        text = re.sub(r'sim_args\s*=\s*\[\s*"[^"]*"', f'sim_args=["{link}"', text)
        lines += [line for line in text.splitlines() if not re.match(r"(?i)\s*\.include\s+kaistep_(ctrl|analog)", line)]
    return lines


def fixture_lines():
    return (ROOT / "benches" / "fixture.spice").read_text().splitlines()


class Waveform:
    """A level given as a function of time."""

    def __init__(self, level):
        self.level = level

    def at(self, time):
        return self.level(time)


class Converter:
    """Converts one input per call. Inputs and modes change just after the previous DONE.

    With `differential` (volts against time) INP and INN follow it around VCM for the whole run
    instead, and each call converts whatever was sampled. When `decision_reltol` is given, the
    evaluation half of every cycle in `decision_cycles` (test mode) or `comparison_cycles`
    (normal conversions) runs at it.
    """

    def __init__(self, header, netlist, folder, vdd, vcm, precharge=True, conversions=200, reltol=None,
                 decision_reltol=None, decision_cycles=(14,), comparison_cycles=(), differential=None, saved=()):
        self.folder = Path(folder)
        self.vdd, self.vcm = vdd, vcm
        self.index = 0
        self.conversions = 0
        self.differential = differential
        if differential is None:
            inputs = {"vinp": Source(vcm, ANALOG_EDGE), "vinn": Source(vcm, ANALOG_EDGE)}
        else:
            inputs = {"vinp": Waveform(lambda time: vcm + differential(time) / 2),
                      "vinn": Waveform(lambda time: vcm - differential(time) / 2)}
        self.sources = {**inputs, "vtm": Source(0.0, DIGITAL_EDGE),
                        **{f"vforce{bit}": Source(0.0, DIGITAL_EDGE) for bit in range(10)}}
        end = FIRST_CONVERSION + (conversions + 1) * CYCLES * PERIOD
        lines = ["* kaistep converter stepped by kaistep.converter", f".include {header}", f".include {netlist}",
                 *core_lines(self.folder), *fixture_lines(),
                 f"vpd pd_s 0 pwl(0 {vdd} 90n {vdd} 90.5n 0)",
                 "vinp in_p 0 dc 0 external", "vinn in_n 0 dc 0 external", "vtm tm_s 0 dc 0 external",
                 *[f"vforce{bit} force{bit}_s 0 dc 0 external" for bit in range(10)]]
        # Precharged as the converter decks start, or every bootstrap capacitor empty as the
        # wake-up deck starts.
        start = "precharge.spice" if precharge else "empty.spice"
        lines += (ROOT / "benches" / start).read_text().splitlines()
        if reltol is not None:
            lines.append(f".options reltol={reltol:g}")
        # The step of the converter decks (benches/dc_codes.sp).
        lines += [".save " + " ".join([*SAVED, *saved]), f".tran 1n {end:.6e}", ".end"]
        self.spice = Ngspice(self.folder / "ngspice.log", self.sources)
        self.spice.command("set num_threads=1")
        # As in signoff/kaistep.toml: the simulator's own truncation tolerance, which XSPICE lowers.
        self.spice.command("set xtrtol=7")
        self.spice.load(lines)
        self.started = False
        self.reltol = reltol if reltol is not None else 1e-3
        self.decision_reltol = decision_reltol
        self.decision_cycles = decision_cycles
        self.comparison_cycles = comparison_cycles

    def _start(self, index):
        return FIRST_CONVERSION + index * CYCLES * PERIOD

    def _apply(self, vd, test_mode, force):
        if vd is None and self.differential is None:
            raise ValueError("no input to convert")
        if vd is not None and self.differential is not None:
            raise ValueError("the inputs follow the differential waveform and take no level")
        change = self._start(self.index) - PERIOD + 5e-9 if self.index else 0.0
        if vd is not None:
            self.sources["vinp"].set(change, self.vcm + vd / 2)
            self.sources["vinn"].set(change, self.vcm - vd / 2)
        self.sources["vtm"].set(change, self.vdd if test_mode else 0.0)
        for bit in range(10):
            self.sources[f"vforce{bit}"].set(change, self.vdd * ((force >> bit) & 1))

    def _run_to(self, time):
        self.spice.run_to(time, first=not self.started)
        self.started = True

    def _logic(self, name):
        value = self.spice.last(name)
        if 0.2 * self.vdd <= value <= 0.8 * self.vdd:
            raise SimulationError(f"{name} is undecided at {value:.3f} V")
        return int(value > self.vdd / 2)

    def _run_conversion(self, start, cycles):
        if self.decision_reltol is not None:
            # Only the comparator's evaluation in these cycles runs at the tight tolerance.
            for cycle in cycles:
                self._run_to(start + (cycle + 0.5) * PERIOD)
                self.spice.command(f"option reltol={self.decision_reltol:g}")
                self._run_to(start + (cycle + 1) * PERIOD)
                self.spice.command(f"option reltol={self.reltol:g}")
        self._run_to(start + 15 * PERIOD + 20e-9)

    def convert(self, vd=None):
        """A normal conversion of the differential input vd (volts); returns its code."""
        self._apply(vd, False, 0)
        self._run_conversion(self._start(self.index), self.comparison_cycles)
        if not self._logic("v(done)"):
            raise SimulationError(f"no DONE in conversion {self.index}")
        code = int("".join(str(self._logic(f"v(code{bit})")) for bit in range(9, -1, -1)), 2)
        self.index += 1
        self.conversions += 1
        return code

    def decide(self, vd, force):
        """A test-mode conversion with FORCE = force; returns the last comparison's decision (DEC).

        DEC is read after cycle 14, nine cycles after every group moved at once, so the array has
        had the whole conversion to settle.
        """
        self._apply(vd, True, force)
        self._run_conversion(self._start(self.index), self.decision_cycles)
        decision = self._logic("v(dec)")
        self.index += 1
        self.conversions += 1
        return decision


def signoff_paths():
    """The header and cell netlist that the sign-off tool hands a command bench, and its run folder."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: this bench runs under signoff") from None


def deck_lines(deck, header, netlist, folder):
    """A converter deck for a command bench: the sign-off header and cells, and its includes inlined.

    kaistep_core comes from core_lines, so the controller is linked into `folder` as the
    stepped converter has it; the deck's other includes are read beside the deck.
    """
    deck = Path(deck)
    title, *body = deck.read_text().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    for line in body:
        included = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if not included:
            lines.append(line)
        elif Path(included.group(1)).name == "kaistep_core.spice":
            lines += core_lines(folder)
        else:
            lines += (deck.parent / included.group(1)).read_text().splitlines()
    return lines
