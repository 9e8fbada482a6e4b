import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

MET = (CASES / "flow_finish.rpt").read_text()
VIOLATED = (CASES / "flow_finish_violated.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
ROUTE_VIOLATIONS = (CASES / "flow_route_violations.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()


def drop_section(text, name):
    found = flow.sections(text)
    body = found[name]
    return text.replace(f"finish {name}\n", "finish renamed section\n").replace(body, "")


def swap_paths(text, name):
    """The same report with the two paths of one section in the other order."""
    body = flow.sections(text)[name]
    head, first, second = body.split("Startpoint:")
    swapped = head + "Startpoint:" + second.rstrip("\n") + "\n\n\n" + "Startpoint:" + first.rstrip("\n") + "\n"
    return text.replace(body, swapped)


def work_folder(tmp_path, finish=MET, route=ROUTE, drc=""):
    tail = Path(flow.PLATFORM) / flow.DESIGN / flow.VARIANT
    reports = tmp_path / "reports" / tail
    logs = tmp_path / "logs" / tail
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if finish is not None:
        (reports / "6_finish.rpt").write_text(finish)
    if route is not None:
        (logs / "5_2_route.log").write_text(route)
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    return tmp_path


# TIMING

def test_known_slacks():
    assert flow.timing(MET) == (2.31, 0.29)


def test_negative_slacks_stay_negative():
    assert flow.timing(VIOLATED) == (-4.86, -0.12)


@pytest.mark.parametrize("text", [MET, VIOLATED])
def test_worst_path_in_either_order(text):
    expected = flow.timing(text)
    swapped = swap_paths(swap_paths(text, "report_checks -path_delay max"), "report_checks -path_delay min")
    assert swapped != text
    assert flow.timing(swapped) == expected


def test_worst_slack_line_counts_for_setup():
    worse = MET.replace("worst slack max 2.31", "worst slack max 1.50")
    assert flow.timing(worse)[0] == 1.50


def test_unconstrained_paths_are_not_timed():
    assert "-0.50   slack (VIOLATED)" in flow.sections(MET)["report_checks -unconstrained"]
    assert min(flow.timing(MET)) > 0


@pytest.mark.parametrize("name", [
    "report_checks -path_delay max",
    "report_checks -path_delay min",
    "report_worst_slack",
    "report_power",
])
def test_missing_section_fails(name):
    with pytest.raises(flow.ReportError, match="missing|no setup figure"):
        flow.timing(drop_section(MET, name))


@pytest.mark.parametrize("old, new", [
    ("0.29   slack (MET)", "n/a   slack (MET)"),
    ("2.31   slack (MET)", "-2.31   slack (MET)"),
    ("0.29   slack (MET)", "0.29   slack (VIOLATED)"),
    ("worst slack max 2.31", "worst slack max"),
    ("worst slack max 2.31", "worst slack max nan"),
    ("                                  1.09   slack (MET)\n", ""),
    ("Corner: fast\n", ""),
])
def test_garbled_report_fails(old, new):
    assert old in MET
    with pytest.raises(flow.ReportError):
        flow.timing(MET.replace(old, new))


def test_section_without_paths_fails():
    body = flow.sections(MET)["report_checks -path_delay min"]
    with pytest.raises(flow.ReportError, match="no timed path"):
        flow.timing(MET.replace(body, "No paths found.\n"))


def test_empty_report_fails():
    with pytest.raises(flow.ReportError):
        flow.timing("")


# ROUTING

def test_last_routing_pass_counts():
    assert flow.routing(ROUTE, "") == 0


def test_violations_add_rules_and_antenna_nets():
    assert flow.routing(ROUTE_VIOLATIONS, DRC) == 3 + 1


@pytest.mark.parametrize("log, drc", [
    (ROUTE, DRC),
    (ROUTE_VIOLATIONS, ""),
    (ROUTE.replace("Number of violations = 0.", "Number of violations = some."), ""),
    ("\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line), ""),
    ("\n".join(line for line in ROUTE.splitlines() if "ANT-0002" not in line), ""),
    ("", ""),
])
def test_inconsistent_or_missing_routing_fails(log, drc):
    with pytest.raises(flow.ReportError):
        flow.routing(log, drc)


# WORK FOLDER

def test_reads_a_work_folder(tmp_path):
    assert flow.read(work_folder(tmp_path)) == (2.31, 0.29, 0)


@pytest.mark.parametrize("missing", ["finish", "route", "drc"])
def test_missing_file_fails(tmp_path, missing):
    files = {"finish": MET, "route": ROUTE, "drc": ""}
    files[missing] = None
    with pytest.raises(flow.ReportError, match="missing"):
        flow.read(work_folder(tmp_path, **files))


def test_command_prints_figures(tmp_path):
    work = work_folder(tmp_path, finish=VIOLATED)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--read", str(work)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["setup_slack_ns = -4.86", "hold_slack_ns = -0.12", "violations = 0"]


def test_command_fails_without_reports(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--read", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_fails_without_flow(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main([]) == 1
