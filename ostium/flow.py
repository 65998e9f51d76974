"""Route the window counter through the kit's OpenROAD flow and read back violations and slack."""

import argparse
import math
import os
import re
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

WORK = Path("build/flow")
DESIGN = "ihp-sg13g2/window_counter/base"
CORNERS = ("slow", "fast")
TIMEOUT_MINUTES = 20


class ReportError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing report")
    return path.read_text(errors="replace")


def last_count(path, pattern):
    found = re.findall(pattern, read(path))
    if not found:
        raise ReportError(f"{path}: no line matches {pattern!r}")
    return int(found[-1])


# ROUTING AND DRC
def router_violations(log):
    """Violations left after the detailed router's last iteration."""
    return last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def antenna_violations(log):
    """Nets and pins that break the antenna rule in the check after routing."""
    return last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.") + last_count(
        log, r"\[INFO ANT-0001\] Found (\d+) pin violations\."
    )


def drc_markers(lyrdb):
    text = read(lyrdb)
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{lyrdb}: not a KLayout report database ({error})")
    if database.tag != "report-database" or database.find("categories") is None:
        raise ReportError(f"{lyrdb}: not a KLayout report database")
    items = database.find("items")
    if items is None:
        raise ReportError(f"{lyrdb}: no item list")
    count = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise ReportError(f"{lyrdb}: item multiplicity {multiplicity!r}")
        count += int(multiplicity)
    return count


# SLACK
SUMMARY = {"corner": str, "setup_slack_ns": float, "hold_slack_ns": float, "electrical_violations": int}


def read_slack(path):
    """Worst setup and hold slack (ns) and electrical violations of one corner, as flow/sta.tcl writes them."""
    values = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in SUMMARY:
            raise ReportError(f"{path}:{number}: unexpected line {line.strip()!r}")
        if words[0] in values:
            raise ReportError(f"{path}:{number}: {words[0]} given twice")
        try:
            values[words[0]] = SUMMARY[words[0]](words[1])
        except ValueError:
            raise ReportError(f"{path}:{number}: not a number: {words[1]!r}")
        # OpenSTA gives a huge or infinite slack where no path is timed.
        if SUMMARY[words[0]] is float and not (math.isfinite(values[words[0]]) and abs(values[words[0]]) < 1e6):
            raise ReportError(f"{path}:{number}: no timed path behind {line.strip()!r}")
    for key in SUMMARY:
        if key not in values:
            raise ReportError(f"{path}: no {key}")
    return values


def worst(slacks):
    """Least setup and least hold slack over the corners, each with the corner that sets it."""
    if not slacks:
        raise ReportError("no corner was timed")
    setup = min(slacks, key=lambda corner: corner["setup_slack_ns"])
    hold = min(slacks, key=lambda corner: corner["hold_slack_ns"])
    return setup["setup_slack_ns"], setup["corner"], hold["hold_slack_ns"], hold["corner"]


# SIZE
def cell_summary(log):
    """Cells other than fillers, and their area in um2, from the final report."""
    text = read(log)
    total = re.search(r"^\s*Total\s+(\d+)\s+([\d.]+)\s*$", text, re.MULTILINE)
    fill = re.search(r"^\s*Fill cell\s+(\d+)\s+([\d.]+)\s*$", text, re.MULTILINE)
    area = re.findall(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.", text, re.MULTILINE)
    if not total or not area:
        raise ReportError(f"{log}: no cell type report or design area")
    cells = int(total.group(1)) - (int(fill.group(1)) if fill else 0)
    return cells, float(area[-1][0])


def die_area(definition):
    text = read(definition)
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.MULTILINE)
    box = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.MULTILINE)
    if not units or not box:
        raise ReportError(f"{definition}: no units or die area")
    scale = int(units.group(1))
    x0, y0, x1, y1 = (int(value) / scale for value in box.groups())
    return x1 - x0, y1 - y0


# FIGURES
def figures(work=WORK):
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    results = work / "results" / DESIGN

    router = router_violations(logs / "5_2_route.log")
    antenna = antenna_violations(logs / "5_2_route.log")
    drc = drc_markers(reports / "6_drc.lyrdb")
    slacks = [read_slack(work / "sta" / f"{corner}.slack.rpt") for corner in CORNERS]
    for corner, slack in zip(CORNERS, slacks):
        if slack["corner"] != corner:
            raise ReportError(f"{corner}.slack.rpt holds corner {slack['corner']}")
    setup, setup_corner, hold, hold_corner = worst(slacks)
    cells, area = cell_summary(logs / "6_report.log")
    width, height = die_area(results / "6_final.def")

    lines = [
        f"route_violations = {router + antenna + drc}",
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
        f"router_violations = {router}",
        f"antenna_violations = {antenna}",
        f"drc_markers = {drc}",
    ]
    for slack in slacks:
        lines.append(f"setup_slack_{slack['corner']}_ns = {slack['setup_slack_ns']:.4f}")
        lines.append(f"hold_slack_{slack['corner']}_ns = {slack['hold_slack_ns']:.4f}")
        lines.append(f"electrical_violations_{slack['corner']} = {slack['electrical_violations']}")
    lines += [
        f"cells = {cells}",
        f"cell_area_um2 = {area:.1f}",
        f"die_width_um = {width:.2f}",
        f"die_height_um = {height:.2f}",
    ]
    notes = [f"worst setup at {setup_corner}, worst hold at {hold_corner}"]
    return lines, notes


def run_flow(timeout_minutes):
    started = time.monotonic()
    # The script runs in a process group of its own, so that a time-out also stops make and its tools.
    process = subprocess.Popen(["bash", "flow/run.sh"], start_new_session=True)
    try:
        status = process.wait(timeout=timeout_minutes * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()
        raise RuntimeError(f"flow/run.sh took longer than {timeout_minutes} minutes")
    if status != 0:
        raise RuntimeError(f"flow/run.sh failed with exit status {status}; see {WORK}/orfs.log and {WORK}/sta")
    return (time.monotonic() - started) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run")
    parser.add_argument("--minutes", type=float, default=TIMEOUT_MINUTES, help="time-out of the flow")
    options = parser.parse_args(argv)

    try:
        minutes = None if options.reports_only else run_flow(options.minutes)
        lines, notes = figures()
    except (RuntimeError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    if minutes is not None:
        print(f"flow_minutes = {minutes:.2f}")
    for note in notes:
        print(f"flow: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
