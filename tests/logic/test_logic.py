import pytest

from pudex import logic
from pudex.logic import LogicError


def test_summary_known():
    text = "tm_sequencer_tb LEAD_CYCLES=4\nchecks = 574\nfailures = 12\n"
    assert logic.summary(text, "failures") == 12
    assert logic.summary(text, "checks") == 574


@pytest.mark.parametrize("text", [
    "checks = 574\n",
    "failures = 0\nfailures = 3\n",
    "failures = -1\n",
    "failures = x\n",
    "FAIL 2751.0 ns [10000000] failures = 3 so far\n",
])
def test_summary_missing_or_garbled_fails(text):
    with pytest.raises(LogicError):
        logic.summary(text, "failures")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "vvp" else "/bin/true")
    with pytest.raises(LogicError, match="missing tool: vvp"):
        logic.run(tmp_path)


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n    initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(LogicError, match="iverilog failed"):
        logic.simulate("broken", [source], tmp_path, "broken")


def test_bench_without_summary_fails(tmp_path):
    source = tmp_path / "silent.sv"
    source.write_text("module silent;\n    initial $finish;\nendmodule\n")
    output = logic.simulate("silent", [source], tmp_path, "silent")
    with pytest.raises(LogicError):
        logic.summary(output, "failures")
