import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("comparator_offset", ROOT / "benches" / "comparator_offset.py")
comparator_offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comparator_offset)

HEADER = " time            v(clk)          vin             vout           \n"


def write_ramp(folder, offset, span=0.208, count=288, vdd=1.8, swap_edges=False):
    """Two grid points per decision, as the deck's linearized output: clock fall, then rise."""
    lines = [HEADER]
    step = span / count
    for k in range(count):
        vin = -span / 2 + k * step
        decided = vdd if vin > offset else -vdd
        fall, rise = (0.0, vdd) if swap_edges else (vdd, 0.0)
        lines.append(f"{(2 * k + 1) * 31.25e-9:e} {fall:e} {vin:e} {-vdd if k == 0 else previous:e}\n")
        lines.append(f"{(2 * k + 2) * 31.25e-9:e} {rise:e} {vin + step / 2:e} {decided:e}\n")
        previous = decided
    (folder / comparator_offset.DATA_NAME).write_text("".join(lines))


def run(folder, capsys):
    code = comparator_offset.main(["comparator_offset.py", str(folder)])
    return code, capsys.readouterr()


def figures(text):
    pairs = (line.split("=") for line in text.splitlines() if "=" in line)
    return {name.strip(): float(value) for name, value in pairs}


@pytest.mark.parametrize("offset", [3.3e-3, -7.1e-3, 0.09, -0.09])
def test_known_offset_and_sign(tmp_path, capsys, offset):
    write_ramp(tmp_path, offset)
    code, out = run(tmp_path, capsys)
    assert code == 0
    value = figures(out.out)["offset_mv"]
    assert value == pytest.approx(offset * 1e3, abs=0.4)


def test_step_is_printed(tmp_path, capsys):
    write_ramp(tmp_path, 0.0)
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert figures(out.out)["offset_step_mv"] == pytest.approx(208 / 288, abs=1e-3)


def test_swapped_edges_fail(tmp_path, capsys):
    write_ramp(tmp_path, 3.3e-3)
    right = figures(run(tmp_path, capsys)[1].out)["offset_mv"]
    write_ramp(tmp_path, 3.3e-3, swap_edges=True)
    code, out = run(tmp_path, capsys)
    assert code != 0 or abs(figures(out.out)["offset_mv"] - right) > 0.3


@pytest.mark.parametrize("offset", [0.106, -0.106])
def test_transition_outside_ramp_fails(tmp_path, capsys, offset):
    write_ramp(tmp_path, offset)
    code, out = run(tmp_path, capsys)
    assert code == 1
    assert "offset_mv" not in out.out
    assert "does not contain the transition" in out.err


def test_narrow_ramp_fails(tmp_path, capsys):
    write_ramp(tmp_path, 3.3e-3, span=0.096, count=128)
    code, out = run(tmp_path, capsys)
    assert code == 1
    assert "offset_mv" not in out.out
    assert "short of +-100 mV" in out.err


def test_coarse_ramp_fails(tmp_path, capsys):
    write_ramp(tmp_path, 3.3e-3, count=128)
    code, out = run(tmp_path, capsys)
    assert code == 1
    assert "offset_mv" not in out.out
    assert "coarser than 0.75 mV" in out.err


def test_two_transitions_fail():
    inputs = np.linspace(-0.104, 0.104, 288)
    outputs = inputs > 0
    outputs[200] = False
    with pytest.raises(comparator_offset.OffsetError):
        comparator_offset.offset(inputs, outputs)


def test_missing_file_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys)
    assert code == 1
    assert "offset_mv" not in out.out


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / comparator_offset.DATA_NAME).write_text(HEADER + "0 1.8 abc 1\n")
    code, out = run(tmp_path, capsys)
    assert code == 1
    assert "offset_mv" not in out.out


def test_short_file_fails(tmp_path, capsys):
    write_ramp(tmp_path, 0.0, count=20)
    code, out = run(tmp_path, capsys)
    assert code == 1
