import pytest

from megrim.seq_flow import FlowError, parse_slacks, parse_violations

CORNERS = ["slow", "fast"]
SLACKS = """\
slack slow max 99.2408
slack slow min 0.2924
slack fast max 99.6799
slack fast min 0.1236
"""
ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 13.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""
DRC_REPORT = """\
violation type: Short
	srcs: net:net1 net:net2
	bbox = ( 30.1, 40.2 ) - ( 30.3, 40.4 ) on Layer Metal2
violation type: Cut Spacing
	srcs: net:net3 net:net3
	bbox = ( 31.1, 41.2 ) - ( 31.3, 41.4 ) on Layer Via1
"""


def test_slacks_read_at_each_corner():
    slacks = parse_slacks(SLACKS, CORNERS)
    assert slacks["fast", "min"] == pytest.approx(0.1236)
    assert slacks["slow", "max"] == pytest.approx(99.2408)


@pytest.mark.parametrize("text", [
    SLACKS.replace("slack fast min 0.1236\n", ""),
    SLACKS.replace("0.1236", "nan"),
    SLACKS.replace("0.1236", "1e+30"),
    SLACKS.replace("0.1236", "0.12.36"),
    SLACKS + "slack slow max 98.0\n",
])
def test_slacks_missing_or_unreadable_fail(text):
    with pytest.raises(FlowError):
        parse_slacks(text, CORNERS)


def test_violations_from_the_final_report():
    assert parse_violations(ROUTE_LOG, DRC_REPORT) == 2
    clean_log = ROUTE_LOG.replace("= 2.", "= 0.")
    assert parse_violations(clean_log, "") == 0


@pytest.mark.parametrize("route_log, report", [
    (ROUTE_LOG, ""),
    (ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""), DRC_REPORT),
    ("", ""),
])
def test_violations_unconfirmed_fail(route_log, report):
    with pytest.raises(FlowError):
        parse_violations(route_log, report)
