import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "vco.py"
spec = importlib.util.spec_from_file_location("vco_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.mark.parametrize("switch, sample", [("0", False), ("1", True)])
def test_mismatch_sample_follows_the_kit_switch(tmp_path, switch, sample):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.param MC_MM_SWITCH={switch}\n.param MC_PR_SWITCH=0\n.temp 27\n")
    assert bench.mismatch_sample(SimpleNamespace(header=header)) is sample


def test_overlap_of_the_worst_pair():
    frequency = {}
    for band in bench.BANDS:
        frequency[(band, "low")] = 1.0e9 / (1 + 0.1 * band)
        frequency[(band, "high")] = 2.0e9 / (1 + 0.1 * band)
    frequency[(8, "high")] = frequency[(7, "low")] * 1.02
    assert bench.overlap_pct(frequency) == pytest.approx(2.0)
