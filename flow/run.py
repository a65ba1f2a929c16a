#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("ihp-sg13g2") / "lmq_sar" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

FINISH_COUNTS = {
    "max_slew": "max slew violation count",
    "max_cap": "max cap violation count",
    "max_fanout": "max fanout violation count",
    "setup": "setup violation count",
    "hold": "hold violation count",
}


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def last_count(path, text, tag, pattern):
    found = None
    for line in text.splitlines():
        if tag not in line:
            continue
        match = re.fullmatch(pattern, line.strip())
        if not match:
            raise FlowError(f"{path}: unparsed line: {line.strip()}")
        found = int(match[1])
    if found is None:
        raise FlowError(f"{path}: no {tag} line")
    return found


def route_counts(path):
    # The router and check_antennas print their counts after every pass, so
    # the last line of each is the routed result.
    text = read_text(path)
    return {
        "drc": last_count(path, text, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\."),
        "antenna": last_count(path, text, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\."),
    }


def finish_counts(path):
    counts = {}
    for line in read_text(path).splitlines():
        line = line.strip()
        for key, label in FINISH_COUNTS.items():
            if not line.startswith(label):
                continue
            match = re.fullmatch(re.escape(label) + r" (\d+)", line)
            if not match:
                raise FlowError(f"{path}: unparsed line: {line}")
            if key in counts:
                raise FlowError(f"{path}: {label} given twice")
            counts[key] = int(match[1])
    missing = [label for key, label in FINISH_COUNTS.items() if key not in counts]
    if missing:
        raise FlowError(f"{path}: no line '{missing[0]} N'")
    return counts


def corner_slacks(path):
    lines = [line.strip() for line in read_text(path).splitlines()]
    slacks = {}
    index = 0
    while index < len(lines):
        if not lines[index]:
            index += 1
            continue
        header = re.fullmatch(r"(\w+) (setup|hold)", lines[index])
        if not header or header[1] not in CORNERS:
            raise FlowError(f"{path}: unparsed line: {lines[index]}")
        key = (header[1], header[2])
        if key in slacks:
            raise FlowError(f"{path}: {key[0]} {key[1]} given twice")
        table = lines[index + 1:index + 3]
        if len(table) < 2 or not re.fullmatch(r"Group\s+Slack", table[0]) or not re.fullmatch(r"-+", table[1]):
            raise FlowError(f"{path}: no slack table under '{lines[index]}'")
        index += 3
        groups = []
        while index < len(lines) and lines[index]:
            row = re.fullmatch(r"\S+\s+(-?\d+\.\d+)", lines[index])
            if not row:
                raise FlowError(f"{path}: unparsed line: {lines[index]}")
            groups.append(float(row[1]))
            index += 1
        if not groups:
            raise FlowError(f"{path}: no paths at {key[0]} {key[1]}")
        slacks[key] = min(groups)
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"{path}: no {check} slack at {corner}")
    return slacks


def figures(reports, logs):
    route = route_counts(Path(logs) / "5_2_route.log")
    finish = finish_counts(Path(reports) / "6_finish.rpt")
    slacks = corner_slacks(Path(reports) / "6_corner_slack.rpt")
    return {
        "violations": sum(route.values()) + sum(finish.values()),
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
    }


def run_flow(work, flow_home, cores):
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile}: no such file")
    # a fresh folder, so that no report of an earlier run is read
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    # The project's own make variables (CORNER, CONFIG) would reach ORFS through MAKEFLAGS.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES", "MAKELEVEL")}
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  env=environment)
    except OSError as error:
        raise FlowError(f"make did not start: {error}") from None
    if done.returncode:
        raise FlowError(f"the flow stopped with exit code {done.returncode}; see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="routes lmq_sar through ORFS and prints its sign-off figures")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow" / "run")
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--read-only", action="store_true", help="read the reports of a finished run")
    args = parser.parse_args(argv)
    work = args.work.resolve()

    try:
        if not args.read_only:
            run_flow(work, args.flow_home, args.cores)
        values = figures(work / "reports" / STAGE, work / "logs" / STAGE)
    except FlowError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
