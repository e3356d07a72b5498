import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "integration" / "make_operating_space.py"
spec = importlib.util.spec_from_file_location("make_operating_space", SCRIPT)
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)

# The ss log is as the CI run of 0d6d189 printed it. The tt log was written for this test, with one
# target refused before placement and one outside the accepted range.
CASE = ROOT / "tests" / "cases" / "operating_space"
CONDITIONS = (("ss", "-40", "1.71"), ("tt", "125", "1.89"))
RUN = "the test run"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "vco_temp"
    shutil.copytree(CASE, folder)
    return folder


def edit(folder, condition, old, new):
    log = folder / generator.folder_name(*condition) / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new, 1))


# PARSE
def test_placed_rows_and_condition():
    cold, _ = generator.parse_run(CASE, CONDITIONS)
    assert (cold.reg, cold.vco) == ("schematic", "extracted")
    assert cold.window == ("0.855", "1.334")
    assert cold.accepted == ("1.015", "1.174")
    assert [placement.band for placement in cold.placements] == ["1", "0", "0", "0"]
    top = cold.placements[-1]
    assert (top.target, top.kv, top.code, top.vctrl, top.margin, top.rule) == \
        ("1.00", "2.738", "27", "1.1471", "26.7", "placed")
    assert (cold.headroom_mv, cold.drift_max_mv, cold.targets_refused, cold.accept_margin_mv) == \
        ("133.6", "43.42", 0, "26.7")


def test_refused_rows():
    _, hot = generator.parse_run(CASE, CONDITIONS)
    not_placed, out_of_range = hot.placements[2], hot.placements[3]
    assert (not_placed.band, not_placed.code, not_placed.margin) == (None, None, None)
    assert not_placed.rule.startswith("refused, oscillator gain")
    assert (out_of_range.band, out_of_range.code, out_of_range.margin) == ("5", None, "-15.9")
    assert hot.targets_refused == 2
    assert hot.accept_margin_mv == "-15.9"


def test_accept_reset_is_read_from_the_register_block(tmp_path):
    assert generator.accept_reset() == 47
    wrong = tmp_path / "regs.sv"
    wrong.write_text("localparam logic [7:0] ACCEPT_WIDTH = 8'd47;\n")
    with pytest.raises(generator.LogError):
        generator.accept_reset(wrong)


def test_document_names_its_run_and_rows():
    text = generator.render(generator.parse_run(CASE, CONDITIONS), RUN)
    assert f"vco_temp bench in {RUN}, with the regulator schematic and the oscillator extracted" in text
    assert "must not be edited by hand" in text
    # margin at the logic's reset range: 47/1024 x 1.71 V less |1.1471 V - 0.64 x 1.71 V| = 25.8 mV
    assert "| ss | -40 C | 1.71 V | 1.00 GHz | 0 | 2.738 GHz/V | 27 | 1.1471 V | 26.7 mV | 25.8 mV | placed |" in text
    assert "| tt | 125 C | 1.89 V | 0.90 GHz | - | - | - | - | - | - | refused, oscillator gain" in text
    assert "| ss | -40 C | 1.71 V | 0.855 to 1.334 V | 1.015 to 1.174 V | 0 | 26.7 mV | 133.6 mV | 43.42 mV |" in text


# FAILURES
@pytest.mark.parametrize("old, new, message", [
    ("    22   1.0740", "    2?   1.0740", "unparsed calibration row"),
    ("    1.0000     0       1.1156", "    1.0000     0       1.11x6", "unparsed headroom row"),
    ("headroom_mv = 133.6", "headroom_mv = 133.6\nnote: stray", "unparsed line"),
    ("window 0.855 to", "window 0,855 to", "unparsed condition line"),
    ("accept_margin_mv = 26.7", "accept_margin_mv = 36.7", "disagrees with the table"),
    ("1.0804       65.4", "1.0804       75.4", "disagrees with VCTRL"),
])
def test_garbled_line_fails(run, old, new, message):
    edit(run, CONDITIONS[0], old, new)
    with pytest.raises(generator.LogError, match=message):
        generator.parse_run(run, CONDITIONS)


def test_missing_target_fails(run):
    edit(run, CONDITIONS[0], "      0.90     0       2.738    25   1.1106       63.2  placed\n", "")
    with pytest.raises(generator.LogError, match="row for 0.90 GHz expected"):
        generator.parse_run(run, CONDITIONS)


def test_missing_condition_fails(run):
    with pytest.raises(generator.LogError, match="ff, 125 C, 1.89 V has no log"):
        generator.parse_run(run, CONDITIONS + (("ff", "125", "1.89"),))


def test_log_of_another_condition_fails(run):
    shutil.copy(run / "tt_temp_125_vdd_1.89" / "command.log", run / "ss_temp_-40_vdd_1.71" / "command.log")
    with pytest.raises(generator.LogError, match="not ss, -40 C, 1.71 V"):
        generator.parse_run(run, CONDITIONS)


def test_incomplete_run_writes_nothing(run, tmp_path):
    output = tmp_path / "operating_space.md"
    assert generator.main([str(run), "--run", RUN, "--output", str(output)]) == 1
    assert not output.exists()
