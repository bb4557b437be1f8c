from pathlib import Path

import pytest

from flow import sta_report
from flow.sta_report import ReportError

SAMPLE = (Path(__file__).parent / "cases" / "sta_report.txt").read_text()
SECOND = SAMPLE.index("Startpoint:", 1)
FB_PATH, REF_PATH = SAMPLE[:SECOND], SAMPLE[SECOND:]


def test_sample_figures():
    worst = sta_report.worst_paths(SAMPLE)
    assert worst["fb_clk"].slack == pytest.approx(-10.567)
    assert worst["fb_clk"].arrival == pytest.approx(17.250)
    assert worst["fb_clk"].start == "fb_run_reg"
    assert worst["fb_clk"].end == "word.requantize.fine_modulator.y[3]_reg"
    assert worst["ref_clk"].slack == pytest.approx(7.300)
    assert worst["ref_clk"].end == "control.remainder[45]_reg"


def test_figure_lines():
    lines = sta_report.figures(SAMPLE)
    assert lines[:3] == [
        "fb_clk_slack_ns = -10.567",
        "ref_clk_slack_ns = 7.300",
        "fb_clk_path_ns = 17.250",
    ]


def test_worst_path_in_either_order():
    better = FB_PATH.replace("-10.567   slack (VIOLATED)", "-2.000   slack (VIOLATED)")
    better = better.replace("Startpoint: fb_run_reg", "Startpoint: other_reg")
    for text in (FB_PATH + "\n" + better, better + "\n" + FB_PATH):
        worst = sta_report.worst_paths(text + "\n" + REF_PATH)
        assert worst["fb_clk"].slack == pytest.approx(-10.567)
        assert worst["fb_clk"].start == "fb_run_reg"


def test_missing_clock_fails():
    with pytest.raises(ReportError, match="ref_clk"):
        sta_report.worst_paths(FB_PATH)
    with pytest.raises(ReportError, match="fb_clk"):
        sta_report.worst_paths("No paths found.\n\n" + REF_PATH)


def test_garbled_report_fails():
    with pytest.raises(ReportError, match="not a number"):
        sta_report.worst_paths(SAMPLE.replace("-10.567   slack", "-10.5x7   slack"))
    with pytest.raises(ReportError, match="arrival"):
        sta_report.worst_paths(SAMPLE.replace("17.250   data arrival time", "17.250"))
    with pytest.raises(ReportError, match="no slack"):
        sta_report.worst_paths(SAMPLE[:SAMPLE.index("7.300   slack")])
    with pytest.raises(ReportError, match="not max"):
        sta_report.worst_paths(SAMPLE.replace("Path Type: max", "Path Type: min"))


def test_command_line(tmp_path, capsys):
    report = tmp_path / "timing.rpt"
    report.write_text(SAMPLE)
    assert sta_report.main(["sta_report.py", str(report)]) == 0
    assert "fb_clk_slack_ns = -10.567" in capsys.readouterr().out
    assert sta_report.main(["sta_report.py", str(tmp_path / "missing.rpt")]) == 1
    report.write_text(FB_PATH)
    assert sta_report.main(["sta_report.py", str(report)]) == 1
