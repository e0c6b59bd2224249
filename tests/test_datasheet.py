import pytest

from pudex import datasheet
from pudex.measure import MeasureError

CONFIG = """
[[spec]]
name = "gain"
figure = "channel.gain"
min = 4
max = 6
unit = "mV/fC"
about = "Gain"

[[spec]]
name = "offset"
figure = "pulse.offset"
max = 2
unit = "mV"
about = "Offset, mismatch samples"
samples = 3

[[spec]]
name = "power"
figure = "power.mw"
max = 3
about = "Power"
corners = ["tt"]

[[spec]]
name = "gain_unloaded"
figure = "channel.gain"
min = 4
about = "Gain, output unloaded"
at = {load = 0}

[[spec]]
name = "bias_settled"
figure = "startup.bias_us"
max = 50
unit = "us"
about = "Bias settled"
"""

VALUES = """row,where,value,unit,netlist
gain,tt,5.0,mV/fC,extracted
gain,slow,4.5,mV/fC,extracted
gain,fast,5.5,mV/fC,extracted
offset,tt sample 1,1.5,mV,schematic
offset,tt sample 2,-0.5,mV,schematic
offset,tt sample 3,0.25,mV,schematic
gain_unloaded,slow load=0,4.25,mV/fC,extracted
gain_unloaded,tt load=0,4.75,mV/fC,extracted
gain_unloaded,fast load=0,5.25,mV/fC,extracted
bias_settled,tt,28.0,us,extracted
bias_settled,slow,36.0,us,extracted
bias_settled,fast,22.0,us,extracted
"""


EXTRACTED = ".subckt csa IN OUT\nM1 OUT IN 0 0 nmos\nC1 OUT 0 1f\n.ends csa\n"
SCHEMATIC = ".subckt csa IN OUT\nXM1 OUT IN 0 0 sg13_lv_nmos\n.ends csa\n"


@pytest.fixture
def files(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text(VALUES)
    for bench, cells in (("channel", EXTRACTED), ("pulse", SCHEMATIC), ("power", SCHEMATIC), ("startup", EXTRACTED)):
        for corner in ("tt", "slow"):
            (tmp_path / bench / corner).mkdir(parents=True)
            (tmp_path / bench / corner / "cells.spice").write_text(cells)
    return tmp_path


def row_of(text, about):
    return next(line for line in text.splitlines() if line.startswith(f"| {about} |"))


def test_min_typ_max_over_the_corners(files):
    text = datasheet.table(files / "config.toml", datasheet.read_values(files / "values.csv"), "run 1", files)
    assert row_of(text, "Gain") == "| Gain | tt, slow, fast | 4.50 | 5.00 | 5.50 | at least 4, at most 6 | mV/fC | extracted CSA |"
    assert text.endswith("Figures from run 1.")


def test_samples_have_no_typical_and_any_order_gives_the_extremes(files):
    text = datasheet.table(files / "config.toml", datasheet.read_values(files / "values.csv"), "run", files)
    assert row_of(text, "Offset, mismatch samples") == (
        "| Offset, mismatch samples | 3 mismatch samples at tt | -0.500 |  | 1.50 | at most 2 | mV | schematic |")
    reordered = VALUES.replace("tt sample 1,1.5", "tt sample 1,-0.5").replace("tt sample 2,-0.5", "tt sample 2,1.5")
    (files / "values.csv").write_text(reordered)
    again = datasheet.table(files / "config.toml", datasheet.read_values(files / "values.csv"), "run", files)
    assert row_of(again, "Offset, mismatch samples") == row_of(text, "Offset, mismatch samples")


def test_a_row_run_at_a_condition_takes_its_typical_from_tt(files):
    text = datasheet.table(files / "config.toml", datasheet.read_values(files / "values.csv"), "run", files)
    assert row_of(text, "Gain, output unloaded") == (
        "| Gain, output unloaded | slow, tt, fast | 4.25 | 4.75 | 5.25 | at least 4 |  | extracted CSA |")


def test_the_start_up_rows_name_the_supply_ramp(files):
    text = datasheet.table(files / "config.toml", datasheet.read_values(files / "values.csv"), "run", files)
    assert row_of(text, "Bias settled") == (
        "| Bias settled | tt, slow, fast, 10 us supply ramp from 0 V | 22.0 | 28.0 | 36.0 | at most 50 | us | extracted CSA |")


def test_a_row_without_values_says_so(files):
    text = datasheet.table(files / "config.toml", datasheet.read_values(files / "values.csv"), "run", files)
    assert row_of(text, "Power") == "| Power | not measured | | | | at most 3 |  | |"


def test_garbled_or_missing_values_fail(files):
    (files / "values.csv").write_text(VALUES.replace("5.0,mV/fC", "five,mV/fC"))
    with pytest.raises(MeasureError, match="unreadable"):
        datasheet.read_values(files / "values.csv")
    with pytest.raises(MeasureError, match="missing"):
        datasheet.read_values(files / "absent.csv")


def test_the_block_goes_between_its_markers():
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    assert datasheet.replace_block(text, "new") == f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n"
    with pytest.raises(MeasureError, match="markers"):
        datasheet.replace_block("no markers", "new")


def test_model_table_reads_every_corner(tmp_path):
    for corner, peak in (("tt", 200.0), ("slow", 180.0), ("fast", 220.0)):
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        lines = [f"{name} = {peak if name.endswith('peak_mv') else 1.5}" for name, _, _ in datasheet.MODEL_FIGURES]
        (folder / "command.log").write_text("block runs\n" + "\n".join(lines) + "\n")
    text = datasheet.model_table(tmp_path, "run 2")
    assert "| Slow-path peak at 40 fC, model | 200 | 180 | 220 | mV |" in text
    (tmp_path / "model" / "fast" / "command.log").write_text("model_peak_mv = 220\n")
    with pytest.raises(MeasureError, match="at every corner"):
        datasheet.model_table(tmp_path, "run")
    (tmp_path / "model" / "slow" / "command.log").unlink()
    with pytest.raises(MeasureError, match="missing"):
        datasheet.model_table(tmp_path, "run")


def test_the_source_follows_each_bench(files):
    assert datasheet.source(files, "channel.gain") == "extracted CSA"
    assert datasheet.source(files, "pulse.offset") == "schematic"
    assert datasheet.source(files, "logic.failures") == "RTL in Icarus"
    (files / "model" / "tt").mkdir(parents=True)
    (files / "model" / "tt" / "cells.spice").write_text(EXTRACTED)
    assert datasheet.source(files, "model.peak_error_pct") == "model against the extracted CSA"
    with pytest.raises(MeasureError, match="no cells.spice"):
        datasheet.source(files, "noise.enc_e")
