import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "sky130hd"
DESIGN = "thuslope_seq"
SETUP_CORNER = "slow"
HOLD_CORNER = "fast"
CORNERS = ("slow", "fast")

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")


class ReportError(Exception):
    pass


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{where}: '{text}' is not a number")
    return float(text)


def count(text, where):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{where}: '{text}' is not a count")
    return int(text)


def last_match(pattern, text, what):
    found = [match for match in map(pattern.match, text.splitlines()) if match]
    if not found:
        raise ReportError(f"no {what} line")
    return found[-1].group(1)


# ROUTING
def route_violations(route_log, drc_report):
    """DRC count of the final routing pass and antenna nets of the last check, from 5_2_route.log."""
    drc = count(last_match(DRC_COUNT, route_log, "DRT-0199 violation count"), "DRT-0199")
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if listed != drc:
        raise ReportError(f"the routing log counts {drc} DRC violations and its report lists {listed}")
    antenna = count(last_match(ANTENNA_NETS, route_log, "ANT-0002 antenna"), "ANT-0002")
    return drc, antenna


# FINISH REPORT
def sections(finish_report):
    """Sections of 6_finish.rpt by title, each a rule, 'finish TITLE', a rule and a body."""
    lines = finish_report.splitlines()
    found = {}
    for index in range(len(lines) - 2):
        if lines[index].startswith("=====") and lines[index + 1].startswith("finish ") \
                and lines[index + 2].startswith("-----"):
            title = lines[index + 1][len("finish "):].strip()
            body = []
            for line in lines[index + 3:]:
                if line.startswith("====="):
                    break
                body.append(line)
            found[title] = "\n".join(body)
    return found


def section(finish_report, title):
    found = sections(finish_report)
    if title not in found:
        raise ReportError(f"6_finish.rpt has no section '{title}'")
    return found[title]


def path_slacks(body, title):
    """(corner, slack) of each path that report_checks lists."""
    slacks, corner = [], None
    for line in body.splitlines():
        if match := CORNER.match(line):
            corner = match.group(1)
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"{title}: unreadable slack line '{line.strip()}'")
            if corner is None:
                raise ReportError(f"{title}: a path without a corner")
            slacks.append((corner, number(match.group(1), title)))
            corner = None
    if not slacks:
        raise ReportError(f"{title}: no path")
    return slacks


def worst_slack(finish_report, kind, corner):
    """Worst slack over the listed path groups. With both corners loaded, report_checks lists each group's worst
    path over both, so a group whose worst lies at the other corner still bounds this one from below."""
    title = f"report_checks -path_delay {kind}"
    slacks = path_slacks(section(finish_report, title), title)
    if corner not in {name for name, _ in slacks}:
        raise ReportError(f"{title}: no path at the {corner} corner")
    return min(slack for _, slack in slacks)


def power_watts(finish_report):
    """Total power of each corner from the report_power section."""
    body = section(finish_report, "report_power")
    totals, corner = {}, None
    for line in body.splitlines():
        if match := CORNER.match(line):
            corner = match.group(1)
        elif line.startswith("Total"):
            words = line.split()
            if corner is None or len(words) != 6:
                raise ReportError(f"report_power: unreadable total line '{line.strip()}'")
            totals[corner] = number(words[4], "report_power")
            corner = None
    missing = [name for name in CORNERS if name not in totals]
    if missing:
        raise ReportError(f"report_power: no total at {', '.join(missing)}")
    return totals


# ONE RUN
def run_paths(work):
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / "base"
    return {
        "route_log": work / "logs" / tail / "5_2_route.log",
        "drc_report": work / "reports" / tail / "5_route_drc.rpt",
        "finish_report": work / "reports" / tail / "6_finish.rpt",
        "gds": work / "results" / tail / "6_final.gds",
    }


def read_run(work):
    paths = run_paths(work)
    for path in paths.values():
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    texts = {name: path.read_text() for name, path in paths.items() if name != "gds"}

    drc, antenna = route_violations(texts["route_log"], texts["drc_report"])
    finish = texts["finish_report"]
    power = power_watts(finish)
    figures = {
        "violations": drc + antenna,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "setup_slack_ns": worst_slack(finish, "max", SETUP_CORNER),
        "hold_slack_ns": worst_slack(finish, "min", HOLD_CORNER),
        "power_uw": max(power.values()) * 1e6,
    }
    for corner in CORNERS:
        figures[f"power_{corner}_uw"] = power[corner] * 1e6
    return figures


def run_flow(work):
    """Runs flow/run.sh into work with its output in work/flow.log."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with log.open("w") as stream:
        status = subprocess.run([str(FLOW_SCRIPT), str(work / "orfs")], stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        lines = log.read_text(errors="replace").splitlines()
        sys.stderr.write("\n".join(lines[-40:]) + "\n")
        raise ReportError(f"the flow exited with {status}; see {log}")
    return work / "orfs"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thuslope.flow_report")
    parser.add_argument("action", choices=["run", "read"], help="run the flow and read it, or read a finished run")
    parser.add_argument("work", help="run folder (the flow's WORK_HOME for read)")
    options = parser.parse_args(argv)

    try:
        work = run_flow(options.work) if options.action == "run" else Path(options.work)
        figures = read_run(work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
