#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish", "drc"]

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "sta check_setup [check_setup -verbose]"
report_checks -path_delay min_max -format full_clock_expanded -digits 3
puts "sta setup [sta::worst_slack -max]"
puts "sta hold [sta::worst_slack -min]"
"""


class FlowError(Exception):
    pass


def work_folder():
    if len(sys.argv) > 2:
        raise FlowError("usage: flow.py [WORK_FOLDER]")
    if len(sys.argv) == 2:
        folder = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise FlowError("give a work folder, or run under signoff with SIGNOFF_DIR set")
    folder = folder.resolve()
    inside = folder == ROOT or ROOT in folder.parents
    if inside and not (folder == ROOT / "build" or ROOT / "build" in folder.parents):
        raise FlowError(f"{folder} is inside the repository; use a folder under build/ or outside it")
    return folder


def prepare(work):
    # Clear earlier flow results so that no stale report is read
    for name in ["design", "logs", "objects", "reports", "results"]:
        shutil.rmtree(work / name, ignore_errors=True)
    design = work / "design"
    design.mkdir(parents=True)
    for source in [ROOT / "flow/config.mk", ROOT / "flow/constraint.sdc", ROOT / "rtl/sequencer.sv"]:
        shutil.copy(source, design / source.name)

    # Copy the DRC runset with one thread in place of its four
    runset = (FLOW_HOME / "platforms/sky130hd/drc/sky130hd.lydrc").read_text()
    single, count = re.subn(r"^threads\(\d+\)$", "threads(1)", runset, flags=re.M)
    if count != 1:
        raise FlowError(f"expected one threads() line in the DRC runset, found {count}")
    (work / "drc.lydrc").write_text(single)
    return design


def run_flow(work, design):
    environment = dict(os.environ, FLOW_HOME=str(FLOW_HOME), PDK_ROOT=str(PDK_ROOT))
    settings = [
        f"DESIGN_CONFIG={design / 'config.mk'}",
        f"WORK_HOME={work}",
        "NUM_CORES=1",
        f"KLAYOUT_DRC_FILE={work / 'drc.lydrc'}",
    ]
    for step in STEPS:
        print(f"flow: {step}", flush=True)
        log = work / f"make_{step}.log"
        with open(log, "w") as stream:
            # Run from the work folder, because the flow writes some files to its current folder
            result = subprocess.run(
                ["make", "-f", str(FLOW_HOME / "Makefile"), *settings, step],
                cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT,
            )
        if result.returncode != 0:
            tail = log.read_text(errors="replace").splitlines()[-20:]
            print("\n".join(tail), file=sys.stderr)
            raise FlowError(f"make {step} exited with {result.returncode} (see {log})")


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"no {what} count found")
    return int(counts[-1])


def count_violations(work):
    reports = work / "reports/sky130hd/sequencer/base"
    logs = work / "logs/sky130hd/sequencer/base"
    route_log = read_text(logs / "5_2_route.log")

    # Read the detailed router's violations from its report and its log
    listed = len(re.findall(r"^\s*violation type:", read_text(reports / "5_route_drc.rpt"), re.M))
    logged = last_count(route_log, r"Number of violations = (\d+)", "detailed routing violation")
    routing = max(listed, logged)

    # Read antenna violations from the check after detailed routing
    read_text(reports / "drt_antennas.log")
    antenna = last_count(route_log, r"ANT-0002\] Found (\d+) net violations", "antenna violation")

    # Count the items of the KLayout DRC database
    database = reports / "6_drc.lyrdb"
    read_text(database)
    try:
        tree = ElementTree.parse(database)
    except ElementTree.ParseError as error:
        raise FlowError(f"cannot parse {database}: {error}")
    items = tree.getroot().find("items")
    if tree.getroot().tag != "report-database" or items is None:
        raise FlowError(f"{database} has no items section")
    drc = len(items.findall("item"))

    print(f"flow: routing {routing}, DRC {drc}, antenna {antenna} violations", flush=True)
    return routing + drc + antenna


def time_corner(work, design, corner, liberty):
    results = work / "results/sky130hd/sequencer/base"
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty=liberty, odb=results / "6_final.odb",
        sdc=design / "constraint.sdc", spef=results / "6_final.spef",
    ))
    for path in [liberty, results / "6_final.odb", results / "6_final.spef"]:
        if not path.is_file():
            raise FlowError(f"missing {path}")

    print(f"flow: timing the routed design at {liberty.stem}", flush=True)
    log = work / f"sta_{corner}.log"
    with open(log, "w") as stream:
        result = subprocess.run(
            ["openroad", "-no_init", "-exit", "-threads", "1", str(script)],
            cwd=work, stdout=stream, stderr=subprocess.STDOUT,
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"openroad exited with {result.returncode} at the {corner} corner (see {log})")
    if re.search(r"^(\[ERROR|Error)", text, re.M):
        raise FlowError(f"openroad reported an error at the {corner} corner (see {log})")

    values = dict(re.findall(r"^sta (\w+) (\S+)$", text, re.M))
    if values.get("check_setup") != "1":
        raise FlowError(f"check_setup found unconstrained or unclocked paths at the {corner} corner (see {log})")
    slacks = []
    for kind in ["setup", "hold"]:
        try:
            slack = float(values[kind])
        except (KeyError, ValueError):
            raise FlowError(f"no {kind} slack in {log}")
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise FlowError(f"{kind} slack {values[kind]} at the {corner} corner is not a timed path")
        slacks.append(slack)
    print(f"flow: {corner} setup slack {slacks[0]:.3f} ns, hold slack {slacks[1]:.3f} ns", flush=True)
    return slacks


def main():
    try:
        work = work_folder()
        work.mkdir(parents=True, exist_ok=True)
        print(f"flow: working in {work}", flush=True)
        design = prepare(work)

        start = time.monotonic()
        run_flow(work, design)
        print(f"flow: flow run took {time.monotonic() - start:.0f} s", flush=True)

        violations = count_violations(work)
        timing = [time_corner(work, design, corner, liberty) for corner, liberty in CORNERS.items()]
    except (FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {min(setup for setup, _ in timing):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in timing):.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
