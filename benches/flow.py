import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agrvernier.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
CORES = 2
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DESIGN_PATH = "ihp-sg13g2/vernier_encoder/base"

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.MULTILINE)
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.MULTILINE)
REPORT_ENTRY = re.compile(r"^violation type:", re.MULTILINE)
SLACK = re.compile(r"^worst_(setup|hold)_s (\S+)\s*$", re.MULTILINE)
LIBERTY = re.compile(r"^(SLOW|FAST)_LIB_FILES: (.+)$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def route_violations(log, report):
    """Violations after the last pass of the detailed router, which its log and its report must agree on."""
    if not ROUTE_DONE.search(log):
        raise MeasurementError("the detailed routing log does not reach its end")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise MeasurementError("no violation count in the detailed routing log")
    logged = int(counts[-1])
    listed = len(REPORT_ENTRY.findall(report))
    if report.strip() and listed == 0:
        raise MeasurementError("the detailed routing report lists no violation it can be read as")
    if listed != logged:
        raise MeasurementError(f"the detailed routing log counts {logged} violations, its report lists {listed}")
    return logged


def antenna_violations(log):
    counts = ANTENNA_COUNT.findall(log)
    if not counts:
        raise MeasurementError("no antenna check after detailed routing")
    return int(counts[-1])


def slacks(log):
    """Worst setup and hold slack in ns from one corner's timing log."""
    found = dict(SLACK.findall(log))
    result = {}
    for check in CHECKS:
        if check not in found:
            raise MeasurementError(f"no {check} slack in the timing log")
        try:
            seconds = float(found[check])
        except ValueError:
            raise MeasurementError(f"{check} slack {found[check]!r} is not a number") from None

        # OpenSTA gives an infinite slack when no path is constrained.
        if not math.isfinite(seconds) or abs(seconds) > 1e-6:
            raise MeasurementError(f"{check} slack {found[check]} s: no constrained path")
        result[check] = seconds * 1e9
    return result


def worst(figures):
    if not figures:
        raise MeasurementError("no slack to judge")
    return min(figures.values())


def existing(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path


def read(path):
    return existing(path).read_text(errors="replace")


def run(command, log, env=None):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env).returncode
    if status:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {status}, see {log}\n" + "\n".join(tail))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # The flow starts afresh and alone, whatever make called this bench.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    make = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    # FLOW
    run(make + ["finish"], folder / "flow.log", environment)
    results = work / "results" / DESIGN_PATH
    logs = work / "logs" / DESIGN_PATH
    reports = work / "reports" / DESIGN_PATH

    # ROUTE
    route_log = read(logs / "5_2_route.log")
    route = route_violations(route_log, read(reports / "5_route_drc.rpt"))
    antenna = antenna_violations(route_log)
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {route + antenna}")

    # TIMING
    # Each corner is timed in a session of its own, with only its Liberty loaded.
    run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], folder / "liberty.log", environment)
    liberty = {name.lower(): files.strip() for name, files in LIBERTY.findall(read(folder / "liberty.log"))}
    figures = {}
    for corner in CORNERS:
        if not liberty.get(corner):
            raise MeasurementError(f"the flow names no {corner} Liberty")
        session = dict(environment, TIMING_ODB=str(existing(results / "6_final.odb")),
                       TIMING_SDC=str(existing(results / "6_final.sdc")),
                       TIMING_SPEF=str(existing(results / "6_final.spef")), TIMING_LIBERTY=liberty[corner])
        log = folder / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING)], log, session)
        for check, slack in slacks(read(log)).items():
            figures[f"{check}_{corner}_ns"] = slack
            print(f"{check}_{corner}_ns = {slack:.4f}")
    print(f"slack_ns = {worst(figures):.4f}")


if __name__ == "__main__":
    main()
