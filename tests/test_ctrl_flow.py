import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import ctrl_flow as flow  # noqa: E402

SETUP = (CASES / "sta_setup.rpt").read_text()
HOLD = (CASES / "sta_hold.rpt").read_text()
CLEAN_LOG = (CASES / "route_clean.log").read_text()
THREE_LOG = (CASES / "route_three.log").read_text()
THREE_DRC = (CASES / "drc_three.rpt").read_text()


def reversed_paths(text):
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    return "".join(reversed(blocks[1:]))


# TIMING REPORTS
def test_setup_report():
    paths = flow.read_paths(SETUP, "max")
    assert paths == {"request_sync[0]$_DFF_PN0_": 24.5078, "ready": -0.926, "reset_sync[1]$_DFF_PN0_": 12.1373}
    assert flow.worst_slack(paths, ["ready"]) == -0.926


def test_hold_report():
    paths = flow.read_paths(HOLD, "min")
    assert paths == {"count[1]$_DFFE_PN0P_": 0.1963, "en$_DFF_PN0_": 0.1039, "en": 0.3088}
    assert flow.worst_slack(paths, ["en"]) == 0.1039


@pytest.mark.parametrize("text, delay_type, worst", [(SETUP, "max", -0.926), (HOLD, "min", 0.1039)])
def test_worst_path_in_either_order(text, delay_type, worst):
    assert flow.worst_slack(flow.read_paths(reversed_paths(text), delay_type)) == worst


def test_worse_corner_in_either_order():
    assert flow.worst_of({"slow": 0.38, "fast": 0.13}) == 0.13
    assert flow.worst_of({"slow": 0.13, "fast": 0.38}) == 0.13
    assert flow.worst_of({"slow": -0.2, "fast": 12.1}) == -0.2
    assert flow.worst_of({"slow": 12.1, "fast": -0.2}) == -0.2


@pytest.mark.parametrize("text, delay_type", [(SETUP, "min"), (HOLD, "max")])
def test_swapped_report_refused(text, delay_type):
    with pytest.raises(flow.FlowError, match="not " + delay_type):
        flow.read_paths(text, delay_type)


@pytest.mark.parametrize("text, delay_type", [(SETUP, "max"), (HOLD, "min")])
def test_swapped_sign_refused(text, delay_type):
    other = "min" if delay_type == "max" else "max"
    relabelled = text.replace(f"Path Type: {delay_type}", f"Path Type: {other}")
    with pytest.raises(flow.FlowError, match="does not follow"):
        flow.read_paths(relabelled, other)


def test_missing_endpoint_refused():
    with pytest.raises(flow.FlowError, match="no path to en"):
        flow.worst_slack(flow.read_paths(SETUP, "max"), ["en", "ready"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("No paths found.\n", "no timed path"),
    (SETUP[:SETUP.rindex("slack (MET)") - 20], "no readable slack"),
    (SETUP[:SETUP.index("Path Type")], "without an endpoint or a path type"),
    (SETUP.replace("12.1373   slack (MET)", "12.1373   slack (unconstrained)"), "marked unconstrained"),
    (SETUP.replace("12.1373   slack", "INF   slack"), "slack 'INF'"),
    (SETUP.replace("24.5078   slack", "24.5O78   slack"), "slack '24.5O78'"),
    (SETUP.replace("-0.9260   slack (VIOLATED)", "-0.9260   slack (MET)"), "marked MET"),
    (SETUP.replace("---\n            24.8230   data required time", "---\n            24.8320   data required time"),
     "does not follow"),
    ("Warning: no clocks\n" + SETUP, "text before the first path"),
])
def test_bad_timing_report_refused(text, message):
    with pytest.raises(flow.FlowError, match=re.escape(message)):
        flow.read_paths(text, "max")


def test_check_setup():
    flow.read_check_setup("")
    with pytest.raises(flow.FlowError, match="unconstrained endpoint"):
        flow.read_check_setup("Warning: There is 1 unconstrained endpoint.\n  request_sync[0]$_DFF_PN0_/D\n")


def test_annotation():
    flow.read_annotation("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n")
    with pytest.raises(flow.FlowError, match="without routed parasitics"):
        flow.read_annotation("Found 3 unannotated drivers.\nFound 0 partially unannotated drivers.\n")
    with pytest.raises(flow.FlowError, match="no parasitic annotation"):
        flow.read_annotation("Found 0 unannotated drivers.\n")


# ROUTE VIOLATIONS
def test_clean_route():
    assert flow.read_route_violations(CLEAN_LOG, "") == 0


def test_three_violations():
    assert flow.read_route_violations(THREE_LOG, THREE_DRC) == 3


@pytest.mark.parametrize("log, drc, message", [
    ("", "", "no violation count"),
    (CLEAN_LOG.replace("Number of violations = 0.", "Number of violations = zero."), "", "not understood"),
    (CLEAN_LOG[:CLEAN_LOG.index("[INFO DRT-0198]")], "", "ends before"),
    (THREE_LOG, "", "lists 0"),
    (CLEAN_LOG, THREE_DRC, "counts 0 violations but the DRC report lists 3"),
    (THREE_LOG, (CASES / "drc_garbled.rpt").read_text(), "line 6"),
    (THREE_LOG, THREE_DRC[:THREE_DRC.rindex("\tbbox")], "ends inside a violation"),
])
def test_bad_route_report_refused(log, drc, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.read_route_violations(log, drc)


def test_missing_report_refused(tmp_path):
    with pytest.raises(flow.FlowError, match="missing file"):
        flow.read_text(tmp_path / "5_route_drc.rpt")


# BENCH
def test_bench_without_kit_refused():
    environment = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "SIGNOFF_DIR")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ctrl_flow.py"), "--no-flow"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "PDK_ROOT is not set" in result.stderr
