#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "sar_cal.sdc"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
FLOW_MINUTES = 15
STA_MINUTES = 2


class FlowError(Exception):
    pass


# REPORT READING

def read_route_violations(metrics_path):
    """Violations left after detailed routing, from the route step's own metrics."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
        count = metrics["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no route violation count in {metrics_path}: {error}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"route violation count in {metrics_path} is not a count: {count!r}")
    return count


def read_slacks(report_text):
    """Worst setup and hold slack (ns) of an OpenSTA report_checks -path_delay min_max."""
    worst = {}
    for path in re.split(r"\n(?=Startpoint: )", report_text):
        kind = re.search(r"^Path Type: (max|min)\s*$", path, re.M)
        slack = re.search(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", path, re.M)
        if not kind and not slack:
            continue
        if not kind or not slack:
            raise FlowError("a path in the timing report lacks its type or its slack")
        try:
            value = float(slack.group(1))
        except ValueError:
            raise FlowError(f"slack {slack.group(1)!r} is not a number")
        if not abs(value) < 1e6:
            raise FlowError(f"slack {slack.group(1)!r} is not finite")
        check = "setup" if kind.group(1) == "max" else "hold"
        worst[check] = min(value, worst.get(check, value))
    for check in ("setup", "hold"):
        if check not in worst:
            raise FlowError(f"the timing report has no {check} path")
    return worst["setup"], worst["hold"]


def read_figures(route_metrics, timing_reports):
    """Every figure, in print order, from the route metrics and a timing report for each corner."""
    figures = {"route_violations": read_route_violations(route_metrics)}
    for corner in CORNERS:
        try:
            setup, hold = read_slacks(Path(timing_reports[corner]).read_text())
        except (KeyError, OSError) as error:
            raise FlowError(f"no timing report for the {corner} corner: {error}")
        except FlowError as error:
            raise FlowError(f"{timing_reports[corner]}: {error}")
        figures[f"setup_slack_{corner}_ns"] = f"{setup:.3f}"
        figures[f"hold_slack_{corner}_ns"] = f"{hold:.3f}"
    return figures


# RUNNING

def run(command, log, minutes, env=None):
    """Run a command in its own process group, logging to a file, and stop the whole group on a timeout."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT,
                                   env=env, start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log}")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")


def make_command(flow_home, work, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "FLOW_VARIANT=base", "NUM_CORES=2", *targets]


def liberty_files(flow_home, work):
    """Each corner's Liberty, as config.mk gives it to the flow."""
    command = make_command(flow_home, work, *(f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS))
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    files = {}
    for corner in CORNERS:
        found = re.search(rf"^{corner.upper()}_LIB_FILES: (\S+)\s*$", result.stdout, re.M)
        if result.returncode != 0 or not found or not Path(found.group(1)).is_file():
            raise FlowError(f"config.mk gives no readable {corner} Liberty")
        files[corner] = found.group(1)
    return files


def main():
    parser = argparse.ArgumentParser(description="Run sar_cal through the stock flow and print its figures.")
    default = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    parser.add_argument("work", nargs="?", default=default, help="folder for every result of the flow")
    work = Path(parser.parse_args().work).resolve()

    # TOOLS
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        missing.append(f"ORFS at {flow_home}")
    if missing:
        raise FlowError("missing: " + ", ".join(missing))

    # STOCK FLOW
    # A previous run's results would let make skip steps, so every run starts clean.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / "sky130hd" / "sar_cal", ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    run(make_command(flow_home, work, "finish"), work / "flow.log", FLOW_MINUTES)
    results = work / "results" / "sky130hd" / "sar_cal" / "base"

    # SLACK AT EACH CORNER
    # Each corner's Liberty is loaded alone, so no corner's clock latency leaks into the other.
    reports = {}
    for corner, liberty in liberty_files(flow_home, work).items():
        reports[corner] = work / f"timing_{corner}.rpt"
        reports[corner].unlink(missing_ok=True)
        env = dict(os.environ, LIBERTY=liberty, ODB=str(results / "6_final.odb"),
                   SPEF=str(results / "6_final.spef"), SDC=str(SDC), REPORT=str(reports[corner]))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
            work / f"timing_{corner}.log", STA_MINUTES, env)

    metrics = work / "logs" / "sky130hd" / "sar_cal" / "base" / "5_2_route.json"
    for name, value in read_figures(metrics, reports).items():
        print(f"{name} = {value}")

if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
