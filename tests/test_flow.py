import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

REPORT = """setup_slack_slow_ns -0.2071
hold_slack_slow_ns 0.0594
setup_slack_fast_ns 0.0820
hold_slack_fast_ns 0.0261
"""


def test_the_four_slacks_are_read(tmp_path):
    path = tmp_path / "corners.rpt"
    path.write_text(REPORT)
    assert flow.slacks(path) == {"setup_slack_slow_ns": -0.2071, "hold_slack_slow_ns": 0.0594,
                                 "setup_slack_fast_ns": 0.082, "hold_slack_fast_ns": 0.0261}


@pytest.mark.parametrize("text", [REPORT.replace("hold_slack_fast_ns 0.0261\n", ""),
                                  REPORT + "worst slack max -0.2\n",
                                  REPORT.replace("0.0594", "nan"),
                                  REPORT + "setup_slack_slow_ns 1.0\n"])
def test_a_missing_or_unread_line_is_an_error(tmp_path, text):
    path = tmp_path / "corners.rpt"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.slacks(path)


def test_a_missing_report_is_an_error(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.slacks(tmp_path / "corners.rpt")
    with pytest.raises(flow.FlowError):
        flow.violations(tmp_path / "5_2_route.log")


def test_the_last_violation_count_of_routing_counts(tmp_path):
    path = tmp_path / "5_2_route.log"
    path.write_text("[INFO DRT-0199]   Number of violations = 12.\n"
                    "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.violations(path) == 0
    path.write_text("[INFO DRT-0195] Start detailed routing.\n")
    with pytest.raises(flow.FlowError):
        flow.violations(path)
