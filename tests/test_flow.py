import re
from pathlib import Path

import pytest

from pudex import flow
from pudex.flow import FlowReportError

CASES = Path(__file__).parent / "cases"
REPORTS = Path("reports") / flow.PLATFORM / flow.DESIGN / "base"
LOGS = Path("logs") / flow.PLATFORM / flow.DESIGN / "base"
FILES = {
    REPORTS / "5_route_drc.rpt": "flow_drc.rpt",
    REPORTS / "6_finish.rpt": "flow_finish.rpt",
    REPORTS / "6_finish_corners.rpt": "flow_corners.rpt",
    LOGS / "5_2_route.log": "flow_route.log",
}


def work_folder(tmp_path, **texts):
    """A flow folder holding the case reports, with any of them replaced by text."""
    for target, case in FILES.items():
        path = tmp_path / target
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(texts.get(path.name.replace(".", "_"), (CASES / case).read_text()))
    return tmp_path


def corner_text():
    return (CASES / "flow_corners.rpt").read_text()


def finish_text():
    return (CASES / "flow_finish.rpt").read_text()


def sections(text):
    return ["== " + chunk for chunk in re.split(r"^== ", text, flags=re.M)[1:]]


def test_corner_slacks_known():
    slacks = flow.corner_slacks(corner_text())
    assert slacks == {
        ("slow", "setup"): pytest.approx(67.30, abs=1e-9),
        ("slow", "hold"): pytest.approx(0.35, abs=1e-9),
        ("fast", "setup"): pytest.approx(68.79, abs=1e-9),
        ("fast", "hold"): pytest.approx(0.11, abs=1e-9),
    }


def test_figures_known(tmp_path):
    result = flow.figures(work_folder(tmp_path))
    # two router DRC entries, one antenna net after repair, one capacitance violation
    assert result["violations"] == 4
    assert result["setup_slack_ns"] == pytest.approx(67.30, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.11, abs=1e-9)


@pytest.mark.parametrize("swap_names", [False, True])
def test_worst_corner_in_both_orders(tmp_path, swap_names):
    text = "".join(reversed(sections(corner_text())))
    if swap_names:
        text = text.replace("== slow", "== tmp").replace("== fast", "== slow").replace("== tmp", "== fast")
    result = flow.figures(work_folder(tmp_path, **{"6_finish_corners_rpt": text}))
    assert result["setup_slack_ns"] == pytest.approx(67.30, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.11, abs=1e-9)


def test_negative_slack_keeps_its_sign(tmp_path):
    corners = corner_text().replace("TM_CLK                                  0.11",
                                    "TM_CLK                                 -0.25")
    finish = finish_text().replace("0.11   slack (MET)", "-0.25   slack (VIOLATED)")
    result = flow.figures(work_folder(tmp_path, **{"6_finish_corners_rpt": corners, "6_finish_rpt": finish}))
    assert result["hold_slack_ns"] == pytest.approx(-0.25, abs=1e-9)


def test_slack_twice_the_final_report_fails(tmp_path):
    corners = corner_text().replace("TM_CLK                                  0.11",
                                    "TM_CLK                                  0.22")
    with pytest.raises(FlowReportError, match="hold"):
        flow.figures(work_folder(tmp_path, **{"6_finish_corners_rpt": corners}))


def test_slack_sign_against_its_verdict_fails(tmp_path):
    finish = finish_text().replace("0.11   slack (MET)", "-0.11   slack (MET)")
    with pytest.raises(FlowReportError, match="marked MET"):
        flow.figures(work_folder(tmp_path, **{"6_finish_rpt": finish}))


def test_garbled_corner_report_fails():
    with pytest.raises(FlowReportError, match="unreadable"):
        flow.corner_slacks((CASES / "flow_corners_garbled.rpt").read_text())


def test_missing_corner_section_fails():
    text = "".join(section for section in sections(corner_text()) if not section.startswith("== fast hold"))
    with pytest.raises(FlowReportError, match="fast hold"):
        flow.corner_slacks(text)


def test_repeated_corner_section_fails():
    text = corner_text() + sections(corner_text())[0]
    with pytest.raises(FlowReportError, match="twice"):
        flow.corner_slacks(text)


def test_empty_group_table_fails():
    text = corner_text().replace("asynchronous                            0.44\nTM_CLK                                  0.35\n", "")
    with pytest.raises(FlowReportError, match="slow hold"):
        flow.corner_slacks(text)


@pytest.mark.parametrize("target", list(FILES))
def test_missing_report_fails(tmp_path, target):
    folder = work_folder(tmp_path)
    (folder / target).unlink()
    with pytest.raises(FlowReportError, match="missing report"):
        flow.figures(folder)


def test_clean_drc_report_is_empty():
    assert flow.drc_count("") == 0
    assert flow.drc_count((CASES / "flow_drc.rpt").read_text()) == 2


def test_drc_report_without_entries_fails():
    with pytest.raises(FlowReportError):
        flow.drc_count("bbox = ( 1.0, 2.0 ) - ( 1.2, 2.2 ) on Layer Metal2\n")


def test_antennas_after_the_last_repair():
    assert flow.antenna_count((CASES / "flow_route.log").read_text()) == 1
    with pytest.raises(FlowReportError):
        flow.antenna_count("[INFO DRT-0199]   Number of violations = 0.\n")


def test_missing_electrical_count_fails(tmp_path):
    finish = finish_text().replace("max fanout violation count 0", "")
    with pytest.raises(FlowReportError, match="max_fanout"):
        flow.figures(work_folder(tmp_path, **{"6_finish_rpt": finish}))


def test_main_prints_figures(tmp_path, capsys):
    assert flow.main(["--work", str(work_folder(tmp_path)), "--reports-only"]) == 0
    printed = capsys.readouterr().out
    assert "violations = 4\n" in printed
    assert "setup_slack_ns = 67.30\n" in printed
    assert "hold_slack_ns = 0.11\n" in printed


def test_main_fails_without_reports(tmp_path):
    assert flow.main(["--work", str(tmp_path), "--reports-only"]) == 1
