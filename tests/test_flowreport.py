"""Flow report figures, on report excerpts with known answers."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import flowreport  # noqa: E402

CASES = ROOT / "tests" / "cases"


def figures(name):
    print(f"reading {name}")
    return flowreport.figures((CASES / name).read_text())


def test_known_slacks():
    values = figures("flow_known.rpt")
    assert values["setup_slack_ns"] == pytest.approx(1.2345, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(0.2, abs=1e-9)
    assert values["route_violations"] == 0


def test_negative_slacks_and_violations():
    values = figures("flow_negative.rpt")
    assert values["setup_slack_ns"] == pytest.approx(-0.0719, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(-0.03, abs=1e-9)
    assert values["route_violations"] == 3


@pytest.mark.parametrize("name, setup, hold", [
    ("flow_slow_setup_fast_hold.rpt", 0.4, 0.1),
    ("flow_fast_setup_slow_hold.rpt", 0.4, 0.1),
])
def test_worst_corner_either_way(name, setup, hold):
    values = figures(name)
    assert values["setup_slack_ns"] == pytest.approx(setup, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(hold, abs=1e-9)


@pytest.mark.parametrize("name", [
    "flow_missing_corner.rpt",
    "flow_missing_route.rpt",
    "flow_garbled.rpt",
    "flow_unconstrained.rpt",
])
def test_bad_report_fails(name):
    with pytest.raises(flowreport.FlowReportError):
        figures(name)


def test_missing_report_prints_no_figure(tmp_path, capsys):
    print("work folder without a report")
    assert flowreport.main(["flowreport.py", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_report_in_work_folder(tmp_path, capsys):
    print("work folder with a report")
    path = tmp_path / flowreport.REPORT
    path.parent.mkdir(parents=True)
    path.write_text((CASES / "flow_negative.rpt").read_text())
    assert flowreport.main(["flowreport.py", str(tmp_path)]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert printed == [
        "setup_slack_ns = -0.0719",
        "hold_slack_ns = -0.0300",
        "route_violations = 3",
    ]
