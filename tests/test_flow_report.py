import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run as flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def flow_folders(root, drc="flow_drc.rpt", antennas="flow_antennas.log", route_log="flow_route.log"):
    folders = {name: root / name for name in ("logs", "reports")}
    for folder in folders.values():
        folder.mkdir()
    for case, folder, name in ((drc, "reports", "5_route_drc.rpt"),
                               (antennas, "reports", "drt_antennas.log"),
                               (route_log, "logs", "5_2_route.log")):
        if case:
            shutil.copy(CASES / case, folders[folder] / name)
    return folders


# ROUTING AND ANTENNA REPORTS

def test_drc_report_counts_each_violation():
    assert flow.count_drc((CASES / "flow_drc.rpt").read_text()) == 4


def test_clean_drc_report_is_empty():
    assert flow.count_drc("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_drc("violation type: Short\nNumber of violations: 3\n")


def test_antenna_report_counts_nets_with_a_violated_ratio():
    # excerpt made with met1's side-area ratio cut to 5, so that nets violate
    assert flow.count_antenna_nets((CASES / "flow_antennas.log").read_text()) == 2
    assert flow.count_antenna_nets("") == 0


def test_antenna_violation_outside_a_net_fails():
    with pytest.raises(flow.FlowError):
        flow.count_antenna_nets("      Required ratio:    5.00 (Side area) (VIOLATED)\n")


def test_last_count_is_the_final_one():
    log = (CASES / "flow_route.log").read_text()
    assert flow.last_count(log, r"Number of violations = (\d+)\.", "routing count") == 4
    assert flow.last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna count") == 2
    with pytest.raises(flow.FlowError):
        flow.last_count("Design area 1290 um^2\n", r"Number of violations = (\d+)\.", "routing count")


def test_violations_from_the_final_reports(tmp_path):
    assert flow.violations(flow_folders(tmp_path)) == (4, 2)


def test_report_that_disagrees_with_the_log_fails(tmp_path):
    folders = flow_folders(tmp_path)
    (folders["reports"] / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow.FlowError, match="DRC report holds 0"):
        flow.violations(folders)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.violations(flow_folders(tmp_path, antennas=None))


# TIMING OUTPUT

def test_worst_slack_keeps_its_sign():
    worst, checks = flow.worst_slack("worst slack max -0.1234\nworst slack min 0.2812\n")
    assert worst == pytest.approx(-0.1234)
    assert checks == {"max": pytest.approx(-0.1234), "min": pytest.approx(0.2812)}


def test_worst_slack_takes_the_lower_in_either_order():
    assert flow.worst_slack("worst slack min 0.8816\nworst slack max 3.6623\n")[0] == pytest.approx(0.8816)
    assert flow.worst_slack("worst slack max 3.6623\nworst slack min -0.0500\n")[0] == pytest.approx(-0.05)


@pytest.mark.parametrize("output", [
    "worst slack max 3.6623\n",
    "worst slack min 0.8816\n",
    "worst slack max INF\nworst slack min 0.8816\n",
    "worst slack max 3.66ns\nworst slack min 0.8816\n",
    "worst slack max 3.6623\nworst slack max 3.7\nworst slack min 0.8816\n",
    "",
])
def test_missing_or_garbled_slack_fails(output):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(output)


def test_constraint_warnings_between_markers():
    assert flow.constraint_warnings("check_setup begin\ncheck_setup end\nworst slack max 1\n") == []
    output = ("check_setup begin\nWarning: There are 2 unconstrained endpoints.\n"
              "  wake\n  harvest\ncheck_setup end\n")
    assert flow.constraint_warnings(output)[0].startswith("Warning: There are 2")
    with pytest.raises(flow.FlowError):
        flow.constraint_warnings("worst slack max 1\n")


# CLOCK CROSSINGS

def timing_output():
    return (CASES / "flow_timing.log").read_text()


def test_crossing_slack_of_each_pair():
    slack = flow.crossing_slack(timing_output())
    assert len(slack) == 6
    assert slack["trig_top", "ready"] == pytest.approx(38.5162)
    assert slack["ready", "trig_top"] == pytest.approx(767197.375)
    assert slack["ready", "trig_min"] == pytest.approx(382598.3125)


def test_worst_slack_beside_the_crossings():
    assert flow.worst_slack(timing_output())[0] == pytest.approx(0.8598)


def test_worst_crossing_in_either_order():
    assert flow.worst_crossing({("trig_top", "ready"): 38.5, ("ready", "trig_min"): -2.0}) == (
        "ready", "trig_min", -2.0)
    assert flow.worst_crossing({("ready", "trig_min"): 38.5, ("trig_top", "ready"): -2.0}) == (
        "trig_top", "ready", -2.0)


@pytest.mark.parametrize("old, new", [
    ("crossing trig_top ready 38.5162", "crossing trig_top ready none"),
    ("crossing trig_top ready 38.5162", "crossing trig_top ready 38.5ns"),
    ("crossing trig_top ready 38.5162", "crossing trig_top ready inf"),
    ("crossing trig_top ready 38.5162", ""),
    ("crossing trig_top ready 38.5162", "crossing trig_top ready 38.5162\ncrossing trig_top ready 40.0"),
])
def test_missing_or_garbled_crossing_fails(old, new):
    output = timing_output()
    assert old in output
    with pytest.raises(flow.FlowError):
        flow.crossing_slack(output.replace(old, new))


# LEAKAGE

def test_leakage_in_nanowatts():
    assert flow.leakage_nw((CASES / "flow_leakage.json").read_text()) == pytest.approx(0.5964665, rel=1e-6)


@pytest.mark.parametrize("report", [
    "",
    "{",
    '{"Sequential": {"leakage": 1.8e-10}}',
    '{"Total": {"internal": 1.6e-04}}',
    '{"Total": {"leakage": "5.96e-10"}}',
    '{"Total": {"leakage": 0}}',
    '{"Total": {"leakage": -5.96e-10}}',
    '{"Total": {"leakage": NaN}}',
    '{"Total": [5.96e-10]}',
])
def test_missing_or_garbled_leakage_fails(report):
    with pytest.raises(flow.FlowError):
        flow.leakage_nw(report)


def test_leakage_cell_count():
    assert flow.leakage_cells((CASES / "flow_leakage.log").read_text()) == 127


def test_cell_without_a_view_fails():
    log = (CASES / "flow_leakage.log").read_text()
    with pytest.raises(flow.FlowError, match="sky130_fd_sc_hd__a22o_1"):
        flow.leakage_cells("no view sky130_fd_sc_hd__a22o_1\n" + log)
    with pytest.raises(flow.FlowError):
        flow.leakage_cells(log.replace("cells 127", ""))
