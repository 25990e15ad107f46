import pytest

from measure import flow, waves

SLACK = """corner slow max
Group                                  Slack
--------------------------------------------
asynchronous                           11.61
path delay                              4.64
clk                                     {slow_setup}

corner slow min
Group                                  Slack
--------------------------------------------
asynchronous                            0.73
clk                                     {slow_hold}

corner fast max
Group                                  Slack
--------------------------------------------
asynchronous                           12.16
path delay                              4.86
clk                                     {fast_setup}

corner fast min
Group                                  Slack
--------------------------------------------
asynchronous                            0.28
clk                                     {fast_hold}
"""

POWER = """==========================================================================
finish report_wns
--------------------------------------------------------------------------
wns max 0.00

==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             7.48e-05   5.29e-06   8.28e-08   8.02e-05  67.0%
Combinational          8.78e-06   9.01e-06   7.24e-08   1.79e-05  14.9%
Clock                  1.11e-05   1.05e-05   1.69e-08   2.16e-05  18.1%
----------------------------------------------------------------
Total                  9.47e-05   2.48e-05   1.72e-07   1.20e-04 100.0%
                          79.1%      20.7%       0.1%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.13e-04   7.90e-06   4.58e-08   1.21e-04  66.4%
----------------------------------------------------------------
Total                  1.45e-04   3.71e-05   1.03e-07   1.82e-04 100.0%
                          79.6%      20.3%       0.1%
"""

DRC_ENTRY = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 20.1, 30.2 ) - ( 20.5, 30.4 ) on Layer Metal2
"""


def slack_report(slow_setup=0.49, slow_hold=0.27, fast_setup=1.11, fast_hold=0.11):
    return SLACK.format(slow_setup=slow_setup, slow_hold=slow_hold, fast_setup=fast_setup,
                        fast_hold=fast_hold)


def test_slack_is_the_worst_of_setup_and_hold_at_each_corner():
    assert flow.corner_slack(slack_report()) == {"slow": 0.27, "fast": 0.11}


def test_worse_setup_or_worse_hold_is_picked_in_either_order():
    setup_worse = flow.corner_slack(slack_report(slow_setup=-0.3, slow_hold=0.2, fast_setup=0.05, fast_hold=0.4))
    hold_worse = flow.corner_slack(slack_report(slow_setup=0.2, slow_hold=-0.3, fast_setup=0.4, fast_hold=0.05))
    assert setup_worse == {"slow": -0.3, "fast": 0.05}
    assert hold_worse == {"slow": -0.3, "fast": 0.05}


def test_corners_are_not_swapped():
    slack = flow.corner_slack(slack_report(slow_setup=0.9, slow_hold=0.8, fast_setup=0.2, fast_hold=0.6))
    assert slack == {"slow": 0.73, "fast": 0.2}


def test_missing_corner_section_fails():
    report = slack_report().split("corner fast min")[0]
    with pytest.raises(waves.MeasurementError):
        flow.corner_slack(report)


def test_empty_section_fails():
    report = slack_report().replace("asynchronous                            0.28\nclk                                     0.11\n", "")
    assert report != slack_report()
    with pytest.raises(waves.MeasurementError):
        flow.corner_slack(report)


@pytest.mark.parametrize("garble", ["clk  0.49.1", "No paths found.", "corner typical max"])
def test_garbled_slack_line_fails(garble):
    report = slack_report().replace("clk                                     0.49", garble)
    assert report != slack_report()
    with pytest.raises(waves.MeasurementError):
        flow.corner_slack(report)


def test_power_is_the_total_column_of_each_corner():
    assert flow.corner_power(POWER) == {"slow": pytest.approx(1.20e-4), "fast": pytest.approx(1.82e-4)}


def test_missing_power_section_fails():
    with pytest.raises(waves.MeasurementError):
        flow.corner_power(POWER.split("finish report_power")[0])


def test_missing_power_corner_fails():
    with pytest.raises(waves.MeasurementError):
        flow.corner_power(POWER.split("Corner: fast")[0])


def test_garbled_power_line_fails():
    report = POWER.replace("Total                  1.45e-04", "Total                  1.45e-0x")
    assert report != POWER
    with pytest.raises(waves.MeasurementError):
        flow.corner_power(report)


def test_route_violations_count_drc_errors_and_antenna_nets():
    metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
    assert flow.route_violations(metrics, DRC_ENTRY * 2) == 3


def test_clean_route_is_zero():
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    assert flow.route_violations(metrics, "") == 0


def test_drc_report_that_disagrees_with_the_metrics_fails():
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    with pytest.raises(waves.MeasurementError):
        flow.route_violations(metrics, DRC_ENTRY)


@pytest.mark.parametrize("metrics", [
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
])
def test_missing_or_garbled_route_metrics_fail(metrics):
    with pytest.raises(waves.MeasurementError):
        flow.route_violations(metrics, "")
