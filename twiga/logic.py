"""Command benches of twiga_ctrl: the self-checking bench, the reset test and the routed flow."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = Path("rtl/twiga_ctrl.sv")
BENCH = Path("benches/twiga_ctrl_tb.sv")
RESET = Path("benches/twiga_ctrl_reset_tb.sv")
FLOW_SCRIPT = Path("flow/run.sh")
FLOW_RESULTS = Path("results/ihp-sg13g2/twiga_ctrl/base")
FLOW_REPORTS = Path("reports/ihp-sg13g2/twiga_ctrl/base")
FLOW_LOGS = Path("logs/ihp-sg13g2/twiga_ctrl/base")
CORNERS = ("slow", "fast")

# A fixed count of checks, so that a bench cut short or a loop that ran fewer cases cannot pass.
BENCH_CHECKS = 436
RESET_CHECKS = 66


class LogicError(Exception):
    """A run or report that gives no figure."""


def scratch(name):
    """The run's folder: under $SIGNOFF_DIR when signoff runs us, else under build/logic."""
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / name if base else ROOT / "build" / "logic" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def need(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on the PATH")


def simulate(bench, folder):
    """Compiles the bench with the RTL in Icarus and returns what vvp printed."""
    need("iverilog", "vvp")
    program = folder / (bench.stem + ".vvp")
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), str(bench), str(RTL)],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise LogicError(f"iverilog failed on {bench}:\n{built.stdout}{built.stderr}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=600)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp failed on {bench}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


def figure(text, name):
    """The one integer printed as 'name = N'."""
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def finished(text, checks, what):
    """A run that reached $finish after exactly its own number of checks."""
    if "$finish called" not in text:
        raise LogicError(f"{what} did not reach $finish")
    ran = figure(text, "checks")
    if ran != checks:
        raise LogicError(f"{what} ran {ran} checks, expected {checks}")


def read_bench(text, checks=BENCH_CHECKS):
    """Failures of the self-checking bench; the count must match its FAIL lines and every check must have run."""
    finished(text, checks, "the bench")
    failures = figure(text, "failures")
    listed = len(re.findall(r"^FAIL ", text, re.MULTILINE))
    if listed != failures:
        raise LogicError(f"the bench counts {failures} failures but lists {listed}")
    return failures


def read_reset(text, checks=RESET_CHECKS):
    """Unknown output bits of the reset test; at least one UNKNOWN line for each one counted."""
    finished(text, checks, "the reset test")
    unknown = figure(text, "unknown_outputs")
    listed = len(re.findall(r"^UNKNOWN ", text, re.MULTILINE))
    if (unknown == 0) != (listed == 0) or listed < unknown:
        raise LogicError(f"the reset test counts {unknown} unknown outputs but lists {listed} sightings")
    return unknown


def read_slack(text):
    """(setup, hold) worst slack in ns from a log of flow/timing.tcl."""
    values = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_slack_ns = (-?\d+(?:\.\d*)?)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise LogicError(f"timing log: expected one line '{kind}_slack_ns = X', found {len(found)}")
        values[kind] = float(found[0])
    return values["setup"], values["hold"]


def read_route_metrics(text):
    """Detailed-route DRC errors plus antenna nets and pins from the flow's 5_2_route.json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise LogicError(f"route metrics: {error}") from None
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
            "detailedroute__antenna__violating__pins")
    missing = [key for key in keys if not isinstance(metrics.get(key), int)]
    if missing:
        raise LogicError(f"route metrics: no count for {', '.join(missing)}")
    return sum(metrics[key] for key in keys)


def is_chip_level(description):
    """The minimal deck's density and coverage rules, which only the assembled chip can meet."""
    return "density" in description.lower() or "coverage ratio" in description.lower()


def read_drc(text):
    """(violations, chip-level density items) from KLayout's report database of the minimal deck."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise LogicError(f"DRC report: {error}") from None
    if database.tag != "report-database" or database.find("categories") is None or database.find("items") is None:
        raise LogicError("DRC report: not a KLayout report database with categories and items")
    descriptions = {category.findtext("name"): category.findtext("description") or ""
                    for category in database.find("categories").iter("category")}
    if not descriptions:
        raise LogicError("DRC report: no rule categories, so the deck did not run")
    violations = density = 0
    for item in database.find("items").iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise LogicError(f"DRC report: item of unknown rule {name!r}")
        count = int(item.findtext("multiplicity") or 1)
        if is_chip_level(descriptions[name]):
            density += count
        else:
            violations += count
    return violations, density


def bench(arguments):
    failures = read_bench(simulate(BENCH, scratch("bench")))
    print(f"failures = {failures}")


def reset(arguments):
    unknown = read_reset(simulate(RESET, scratch("reset")))
    print(f"unknown_outputs = {unknown}")


def flow(arguments):
    work = Path(arguments.work).resolve() if arguments.work else scratch("flow")
    ran = subprocess.run(["bash", str(ROOT / FLOW_SCRIPT), str(work)], text=True)
    if ran.returncode != 0:
        raise LogicError(f"{FLOW_SCRIPT} exited with {ran.returncode}")

    routed = read_route_metrics(read(work / FLOW_LOGS / "5_2_route.json"))
    checked, density = read_drc(read(work / FLOW_REPORTS / "6_drc.lyrdb"))
    print(f"note: {density} chip-level density and coverage items of the minimal DRC deck are left to the assembled chip")
    for corner in CORNERS:
        setup, hold = read_slack(read(work / f"timing_{corner}.log"))
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")
    print(f"violations = {routed + checked}")


def read(path):
    if not path.is_file():
        raise LogicError(f"{path}: missing")
    return path.read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench").set_defaults(run=bench)
    commands.add_parser("reset").set_defaults(run=reset)
    flow_parser = commands.add_parser("flow")
    flow_parser.add_argument("--work", help="the flow's folder (default: $SIGNOFF_DIR/flow or build/logic/flow)")
    flow_parser.set_defaults(run=flow)
    arguments = parser.parse_args(argv)

    os.chdir(ROOT)
    try:
        arguments.run(arguments)
    except (LogicError, subprocess.TimeoutExpired) as error:
        print(f"logic {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
