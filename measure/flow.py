import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

from measure import waves

WORK = pathlib.Path("build/flow")
DESIGN = pathlib.Path("ihp-sg13g2/control/base")
CONFIG = pathlib.Path("flow/config.mk")
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def route_violations(metrics, drc_report):
    """Detailed routing's DRC errors and antenna violations.

    The routing metrics give the counts, and the router's own DRC report must list as many.
    """
    try:
        drc = metrics["detailedroute__route__drc_errors"]
        antenna = metrics["detailedroute__antenna__violating__nets"]
    except KeyError as missing:
        raise waves.MeasurementError(f"the routing metrics hold no {missing}") from None
    if not all(isinstance(count, int) and count >= 0 for count in (drc, antenna)):
        raise waves.MeasurementError("the routing metrics hold a count that is not a whole number")
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type"))
    if listed != drc:
        raise waves.MeasurementError(
            f"the routing metrics count {drc} DRC errors and the DRC report lists {listed}")
    return drc + antenna


def corner_slack(report):
    """Worst setup or hold slack of each corner, ns, from the corner slack report."""
    sections = {}
    current = None
    for line in report.splitlines():
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[1] not in CORNERS or words[2] not in ("max", "min"):
                raise waves.MeasurementError(f"unreadable corner line: {line!r}")
            current = (words[1], words[2])
            if current in sections:
                raise waves.MeasurementError(f"corner {words[1]} {words[2]} is reported twice")
            sections[current] = []
            continue
        if current is None or len(words) < 2 or not re.fullmatch(NUMBER, words[-1]):
            raise waves.MeasurementError(f"unreadable slack line: {line!r}")
        sections[current].append(float(words[-1]))
    worst = {}
    for corner in CORNERS:
        slacks = []
        for delay in ("max", "min"):
            if not sections.get((corner, delay)):
                raise waves.MeasurementError(f"no {delay} slack at the {corner} corner")
            slacks += sections[(corner, delay)]
        worst[corner] = min(slacks)
    return worst


def corner_power(report):
    """Total power of each corner, W, from the report_power section of the final report."""
    start = report.find("finish report_power")
    if start < 0:
        raise waves.MeasurementError("the final report has no report_power section")
    power = {}
    corner = None
    for line in report[start:].splitlines()[1:]:
        words = line.split()
        if line.startswith("=====") and power:
            break
        if words[:1] == ["Corner:"]:
            corner = words[1] if len(words) == 2 else None
            if corner not in CORNERS or corner in power:
                raise waves.MeasurementError(f"unexpected corner line: {line!r}")
        elif words[:1] == ["Total"] and corner is not None:
            if len(words) != 6 or not all(re.fullmatch(NUMBER, word) for word in words[1:5]):
                raise waves.MeasurementError(f"unreadable power line: {line!r}")
            power[corner] = float(words[4])
            corner = None
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise waves.MeasurementError(f"no total power at the {' and '.join(missing)} corner")
    if not all(0 < value < 1 for value in power.values()):
        raise waves.MeasurementError("a total power lies outside 0 to 1 W")
    return power


def run_flow(work):
    """Run the stock flow from scratch into work; returns wall and CPU seconds."""
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG.resolve()}",
               f"WORK_HOME={work.resolve()}", "NUM_CORES=1"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise waves.MeasurementError(f"the flow stopped with exit code {result.returncode}, see {work}/make.log")
    return wall, cpu


def read_text(path):
    if not path.is_file():
        raise waves.MeasurementError(f"the flow wrote no {path}")
    return path.read_text()


def main():
    if not os.environ.get("FLOW_HOME"):
        raise waves.MeasurementError("FLOW_HOME is not set")
    wall, cpu = run_flow(WORK)
    reports = WORK / "reports" / DESIGN
    logs = WORK / "logs" / DESIGN
    try:
        metrics = json.loads(read_text(logs / "5_2_route.json"))
    except json.JSONDecodeError as error:
        raise waves.MeasurementError(f"the routing metrics are not JSON: {error}") from None
    violations = route_violations(metrics, read_text(reports / "5_route_drc.rpt"))
    slack = corner_slack(read_text(reports / "6_corner_slack.rpt"))
    power = corner_power(read_text(reports / "6_finish.rpt"))
    print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU")
    waves.report({
        "route_violations": violations,
        "slack_slow_ns": slack["slow"],
        "slack_fast_ns": slack["fast"],
        "power_slow_uw": 1e6 * power["slow"],
        "power_fast_uw": 1e6 * power["fast"],
        "power_uw": 1e6 * max(power.values()),
    })
    return 0


if __name__ == "__main__":
    waves.run("flow", main)
