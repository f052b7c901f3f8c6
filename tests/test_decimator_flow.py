"""Decimator flow report tests"""

import pytest

from flow.flow import FlowError, drc_markers, route_violations, worst_of, worst_slack

ROUTE = """violation type: Metal2.Spacing
    srcs: net:_101_ net:_102_
    bbox = ( 10.1, 20.2 ) - ( 10.5, 20.4 ) on Layer Metal2
violation type: Short
    srcs: net:_103_ net:VSS
    bbox = ( 11.1, 21.2 ) - ( 11.5, 21.4 ) on Layer Metal3
"""

DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>M1.b</name></category></categories>
 <items>
  <item><category>'M1.b'</category><cell>decimator</cell></item>
  <item><category>'M1.b'</category><cell>decimator</cell></item>
  <item><category>'V1.a'</category><cell>decimator</cell></item>
 </items>
</report-database>
"""

SLACK = """Design area 9876 um^2 42% utilization.
setup:
worst slack max 3012.3456
hold:
worst slack min 0.2345
"""


def test_route_markers_counted():
    assert route_violations(ROUTE) == 2
    assert route_violations("") == 0


def test_garbled_route_report_fails():
    with pytest.raises(FlowError):
        route_violations(ROUTE + "something else\n")


def test_drc_items_counted():
    assert drc_markers(DRC) == 3
    assert drc_markers("<report-database><items/></report-database>") == 0


@pytest.mark.parametrize("text", ["", "<report-database>", "<report-database></report-database>", "<other><items/></other>"])
def test_garbled_drc_report_fails(text):
    with pytest.raises(FlowError):
        drc_markers(text)


def test_slacks_read_apart():
    assert worst_slack(SLACK, "setup") == pytest.approx(3012.3456)
    assert worst_slack(SLACK, "hold") == pytest.approx(0.2345)


def test_negative_slack_keeps_its_sign():
    assert worst_slack(SLACK.replace("0.2345", "-0.2345"), "hold") == pytest.approx(-0.2345)


@pytest.mark.parametrize("text", [SLACK.replace("hold:\n", ""), SLACK.replace("0.2345", "INF"),
                                  SLACK.replace("0.2345", "1e30"), SLACK.replace("worst slack min 0.2345", "")])
def test_missing_or_garbled_hold_slack_fails(text):
    with pytest.raises(FlowError):
        worst_slack(text, "hold")


def test_worst_corner_in_either_order():
    assert worst_of({"slow": 1.5, "fast": 0.25}) == ("fast", 0.25)
    assert worst_of({"slow": 0.25, "fast": 1.5}) == ("slow", 0.25)
    assert worst_of({"slow": -0.1, "fast": 0.3}) == ("slow", -0.1)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst_of({})
