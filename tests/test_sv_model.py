import importlib.util
from pathlib import Path

import pytest

from kaistep.sv_model import SvModelError, sv_codes

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"
LSB = 2.0 / 1024

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def test_mid_codes_are_ideal(tmp_path):
    targets = [3, 100, 300, 511, 512, 700, 1000]
    inputs = [(code - 511.5) * LSB for code in targets]
    assert sv_codes(NOMINAL, inputs, tmp_path, seed=1) == targets


@pytest.mark.parametrize("old, new", [
    ("vcm 0.8", "vcm 0.8 0.9"),
    ("vcm 0.8", "vcn 0.8"),
    ("noise_v 0.00025", "noise_v 0.25m"),
    ("weights_n 512 256 128 64 32 16 8 4 2 2", "weights_n 512 256 128 64 32 16 8 4 2"),
    ("offset_v 0\n", ""),
])
def test_garbled_parameters_raise(tmp_path, old, new):
    text = NOMINAL.read_text()
    assert old in text
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace(old, new))
    with pytest.raises(SvModelError):
        sv_codes(garbled, [0.1], tmp_path / "run")


def test_missing_final_line_fails():
    output = "checks = 10\nnoise_misses = 0\n"
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(output, "failures", "FAIL ")


def test_failure_count_must_match_listed_failures():
    output = "FAIL random: CODE 3\nfailures = 0\n"
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(output, "failures", "FAIL ")
    assert logic_bench.figure("FAIL random: CODE 3\nfailures = 1\n", "failures", "FAIL ") == 1
