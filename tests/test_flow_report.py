import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import flow_report  # noqa: E402
from flow_report import ReportError, count_violations, figures, read_slacks  # noqa: E402

DRC = """\
violation type: Short
\tsrcs: net:clknet_0_clk net:_0465_
\tbbox = (33.7400, 95.9200) - (33.8800, 96.1800) on Layer met1
violation type: Metal Spacing
\tsrcs: net:clknet_0_clk
\tbbox = (33.9750, 93.3400) - (34.3100, 93.6600) on Layer met3
"""

SLACK = """\
slow setup 0.8019
slow hold 0.3440
fast setup 3.4277
fast hold 0.1197
"""


def write_reports(folder, drc, slack):
    drc_path = folder / "5_route_drc.rpt"
    slack_path = folder / "corner_slack.txt"
    drc_path.write_text(drc)
    slack_path.write_text(slack)
    return ["--drc", str(drc_path), "--slack", str(slack_path)]


# known reports
def test_known_reports_give_their_figures():
    result = figures(DRC, SLACK)
    assert result["route_violations"] == 2
    assert result["setup_slack_ns"] == pytest.approx(0.8019)
    assert result["hold_slack_ns"] == pytest.approx(0.1197)


def test_empty_drc_report_is_clean():
    assert count_violations("") == 0


def test_command_prints_three_figures(tmp_path, capsys):
    assert flow_report.main(write_reports(tmp_path, DRC, SLACK)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2",
        "setup_slack_ns = 0.802",
        "hold_slack_ns = 0.120",
    ]


# worst corner
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_taken_in_either_order(order):
    values = {("slow", "setup"): -0.25, ("slow", "hold"): 0.40, ("fast", "setup"): 1.50, ("fast", "hold"): -0.05}
    text = "".join(f"{corner} {check} {values[corner, check]}\n" for corner in order for check in ("setup", "hold"))
    result = figures("", text)
    assert result["setup_slack_ns"] == pytest.approx(-0.25)
    assert result["hold_slack_ns"] == pytest.approx(-0.05)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_taken_when_one_corner_loses_both(order):
    values = {"slow": (2.0, 0.3), "fast": (1.0, 0.2)}
    text = "".join(f"{corner} setup {values[corner][0]}\n{corner} hold {values[corner][1]}\n" for corner in order)
    result = figures("", text)
    assert result["setup_slack_ns"] == pytest.approx(1.0)
    assert result["hold_slack_ns"] == pytest.approx(0.2)


# missing or garbled reports
def test_missing_report_fails(tmp_path, capsys):
    arguments = write_reports(tmp_path, DRC, SLACK)
    (tmp_path / "5_route_drc.rpt").unlink()
    assert flow_report.main(arguments) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "5_route_drc.rpt" in output.err


def test_missing_slack_file_fails(tmp_path, capsys):
    arguments = write_reports(tmp_path, DRC, SLACK)
    (tmp_path / "corner_slack.txt").unlink()
    assert flow_report.main(arguments) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize(
    "text",
    [
        "Number of violations = 0\n",
        "\tsrcs: net:a\n",
        "violation type: Short\nbbox = (0, 0) - (1, 1) on Layer met1\n",
    ],
)
def test_garbled_drc_report_fails(text):
    with pytest.raises(ReportError):
        count_violations(text)


@pytest.mark.parametrize(
    "text",
    [
        "",
        SLACK.replace("0.3440", "n/a"),
        SLACK.replace("fast hold 0.1197\n", ""),
        SLACK.replace("slow", "typical"),
        SLACK + "slow setup 0.5\n",
        SLACK.replace("3.4277", "1e+30"),
        SLACK.replace("3.4277", "nan"),
        SLACK + "worst slack max 0.8\n",
    ],
)
def test_garbled_slack_report_fails(text):
    with pytest.raises(ReportError):
        figures(DRC, text)


def test_garbled_report_prints_no_figure(tmp_path, capsys):
    assert flow_report.main(write_reports(tmp_path, DRC, "slow setup\n")) != 0
    assert capsys.readouterr().out == ""


def test_read_slacks_keeps_every_line():
    assert read_slacks(SLACK) == {
        ("slow", "setup"): pytest.approx(0.8019),
        ("slow", "hold"): pytest.approx(0.3440),
        ("fast", "setup"): pytest.approx(3.4277),
        ("fast", "hold"): pytest.approx(0.1197),
    }
