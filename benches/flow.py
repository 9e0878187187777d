#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
TOP = "sielto_logic"
CORES = "2"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd"
TYPICAL = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
VIEWS = ("tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95", "ff_100C_1v95")
NO_PATH_NS = 1e3
DRC_DECK = PDK / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
MAGICRC = PDK / "libs.tech" / "magic" / "sky130A.magicrc"
NETGEN_SETUP = PDK / "libs.tech" / "netgen" / "sky130A_setup.tcl"


def fail(text):
    sys.exit(f"flow: {text}")


def run(name, cmd, work, log, minutes, env=None):
    """Runs one tool; a tool that fails or times out ends the bench."""
    start, cpu = time.time(), children_cpu()
    full = dict(os.environ, TMPDIR="/tmp", NUM_CORES=CORES, **(env or {}))
    try:
        with open(log, "w") as out:
            done = subprocess.run(cmd, cwd=work, env=full, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{name} cannot run: {error}; see {log}")
    if done.returncode != 0:
        fail(f"{name} exited with {done.returncode}; see {log}")
    print(f"* {name}: {time.time() - start:.0f} s, CPU {children_cpu() - cpu:.0f} s", file=sys.stderr)
    return log.read_text(errors="replace")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figure(pattern, text, what, log):
    """The one number a log must hold."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        fail(f"{what}: {len(found)} matches of '{pattern}' in {log}")
    try:
        return float(found[0])
    except ValueError:
        fail(f"{what}: '{found[0]}' is not a number in {log}")


def view_slacks(text, log):
    """Setup and hold slack of one view's timing run; a view with no timed path fails."""
    setup = figure(r"^worst max slack = (\S+)$", text, "setup slack", log)
    hold = figure(r"^worst min slack = (\S+)$", text, "hold slack", log)
    for side, slack in (("setup", setup), ("hold", hold)):
        if not abs(slack) < NO_PATH_NS:
            fail(f"{side} slack {slack} ns in {log}: no path timed")
    return setup, hold


def worst(slacks):
    """The view with the least slack, and that slack."""
    if not slacks:
        fail("no view timed")
    view = min(slacks, key=lambda name: slacks[name])
    return view, slacks[view]


def corner_libs():
    """SLOW_LIB_FILES and FAST_LIB_FILES as flow/config.mk sets them."""
    text = (FLOW / "config.mk").read_text()
    sc_lib = str(CELLS / "lib")
    libs = {}
    for corner in ("SLOW", "FAST"):
        found = re.search(rf"^export {corner}_LIB_FILES = (\S+)$", text, re.M)
        if not found:
            fail(f"no {corner}_LIB_FILES in flow/config.mk")
        libs[corner.lower()] = Path(found.group(1).replace("$(SC_LIB)", sc_lib))
    return libs


def view_lib(view):
    return CELLS / "lib" / f"sky130_fd_sc_hd__{view}.lib"


def openroad(name, script, work, env):
    return run(name, ["openroad", "-no_init", "-no_splash", "-threads", CORES, "-exit", str(FLOW / script)],
               work, work / f"{name}.log", 10, env)


def drc(gds, work):
    """Violations of the kit's KLayout deck (front end, back end, grid) on the final GDS."""
    report = work / "drc.lyrdb"
    run("drc", ["klayout", "-b", "-r", str(DRC_DECK), "-rd", f"input={gds}", "-rd", f"top_cell={TOP}",
                "-rd", f"report={report}", "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
                "-rd", f"thr={CORES}"], work, work / "drc.log", 20)
    return drc_count(report)


def drc_count(report):
    """Items in a KLayout report database, by rule."""
    if not report.exists():
        fail(f"drc wrote no {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as error:
        fail(f"drc: {report} cannot be read: {error}")
    if not list(root.iter("category")):
        fail(f"drc: no rule ran; see {report}")
    rules = {}
    for item in root.iter("item"):
        rule = item.findtext("category", "").strip("'")
        rules[rule] = rules.get(rule, 0) + 1
    for rule, count in sorted(rules.items()):
        print(f"* drc {rule}: {count}", file=sys.stderr)
    return sum(rules.values())


def lvs(gds, odb, work):
    """Magic's extraction of the final GDS against the flow's powered netlist, in Netgen."""
    spice, netlist, report = work / f"{TOP}.spice", work / f"{TOP}_pwr.v", work / "lvs.rpt"
    openroad("netlist", "netlist.tcl", work, {"FLOW_ODB": str(odb), "FLOW_NETLIST": str(netlist)})
    run("extract", ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(FLOW / "extract.tcl")],
        work, work / "extract.log", 15, {"FLOW_GDS": str(gds), "FLOW_TOP": TOP, "FLOW_SPICE": str(spice)})
    if not spice.exists():
        fail(f"magic wrote no {spice}")
    run("lvs", ["netgen", "-batch", "source", str(FLOW / "lvs.tcl")], work, work / "lvs.log", 15,
        {"FLOW_SPICE": str(spice), "FLOW_NETLIST": str(netlist), "FLOW_CELLS": str(CELLS / "spice" / "sky130_fd_sc_hd.spice"),
         "FLOW_SETUP": str(NETGEN_SETUP), "FLOW_TOP": TOP, "FLOW_REPORT": str(report)})
    return lvs_errors(work / "lvs.json", report)


def lvs_errors(result, report):
    """Mismatched devices, nets and pins of every circuit compared, and property errors."""
    if not result.exists():
        fail(f"netgen wrote no {result}")
    try:
        circuits = json.loads(result.read_text())
    except json.JSONDecodeError as error:
        fail(f"lvs: {result} cannot be read: {error}")
    if not isinstance(circuits, list) or not circuits:
        fail(f"lvs: no circuit compared in {result}")
    errors = 0
    for circuit in circuits:
        name = circuit.get("name", ["?"])[0]
        if "devices" in circuit:
            left, right = circuit["devices"]
            kinds = {d[0] for d in left + right}
            count = {side: {d[0]: d[1] for d in dev} for side, dev in (("l", left), ("r", right))}
            errors += sum(abs(count["l"].get(k, 0) - count["r"].get(k, 0)) for k in kinds)
        if "nets" in circuit:
            errors += abs(circuit["nets"][0] - circuit["nets"][1])
        errors += sum(len(group[0]) for group in circuit.get("badnets", []))
        errors += sum(len(group[0]) for group in circuit.get("badelements", []))
        errors += len(circuit.get("properties", []))
        pins = circuit.get("pins", [[], []])
        errors += sum(1 for a, b in zip(*pins) if a != b and "(no pin" in a + b)
        if errors:
            print(f"* lvs: {errors} errors up to {name}", file=sys.stderr)
    text = report.read_text(errors="replace") if report.exists() else ""
    matched = "Circuits match uniquely." in text.split("Final result")[-1] if "Final result" in text else False
    if errors == 0 and not matched:
        fail(f"lvs: no mismatch counted but netgen's final result is not a unique match; see {report}")
    return errors


def plot_layout(gds, work):
    """Small PNG of the final GDS, by the project's layout plotter, for the docs."""
    big, png = work / "logic_layout_big.png", work / "logic_layout.png"
    python = os.environ.get("PYTHON_EXE", "python3")
    done = subprocess.run([python, str(ROOT / "tools" / "layout_png.py"), str(gds), str(big)],
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not big.exists():
        print(f"* layout plot: none ({done.stderr.strip()[-200:]})", file=sys.stderr)
        return
    from PIL import Image
    Image.open(big).convert("RGB").resize((420, 420), Image.LANCZOS).quantize(colors=16).save(png, optimize=True)


def main():
    start = time.time()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flowbench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    orfs = work / "orfs"
    libs = corner_libs()
    for corner, lib in libs.items():
        if lib not in map(view_lib, VIEWS):
            fail(f"the flow's {corner} corner {lib.name} is not a timed view")
    for lib in list(libs.values()) + [view_lib(view) for view in VIEWS] + [DRC_DECK, MAGICRC, NETGEN_SETUP]:
        if not lib.exists():
            fail(f"missing {lib}")

    # the bench's parsers on known answers and garbled reports
    run("parsers", [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(ROOT / "benches" / "test_flow.py")],
        ROOT, work / "parsers.log", 2, {"PYTHONDONTWRITEBYTECODE": "1"})

    # the flow, from synthesis to the final GDS, afresh
    shutil.rmtree(orfs, ignore_errors=True)
    run("orfs", ["make", "-C", str(FLOW), "all", f"WORK={orfs}", f"NUM_CORES={CORES}"], work, work / "orfs.log", 50)
    judge(orfs / "results" / "sky130hd" / TOP / "base", work)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    print(f"* flow at {corner}: {time.time() - start:.0f} s, CPU {children_cpu():.0f} s", file=sys.stderr)


def judge(results, work):
    """Slack at every view, antennas, power and area, DRC and LVS of the flow's final layout."""
    odb, gds, spef = results / "6_final.odb", results / "6_final.gds", results / "6_final.spef"
    for f in (odb, gds, spef):
        if not f.exists():
            fail(f"the flow wrote no {f}")
    sdc = FLOW / "constraint.sdc"
    common = {"FLOW_ODB": str(odb), "FLOW_SPEF": str(spef), "FLOW_SDC": str(sdc)}

    # setup and hold at every view, one timing run a view
    setup, hold = {}, {}
    for view in VIEWS:
        name = f"slack_{view}"
        text = openroad(name, "slack.tcl", work, dict(common, FLOW_LIB=str(view_lib(view))))
        setup[view], hold[view] = view_slacks(text, work / f"{name}.log")

    # antennas, OpenROAD's check on the routed layout
    text = openroad("antenna", "antenna.tcl", work, {"FLOW_ODB": str(odb), "FLOW_REPORT": str(work / "antenna.rpt")})
    antenna = figure(r"antenna violations = (\d+)", text, "antenna violations", "antenna.log")

    # power and area at tt
    text = openroad("power", "power.tcl", work, dict(common, FLOW_LIB=str(TYPICAL)))
    power = figure(r"power total W = ([-\d.e+]+)", text, "power", "power.log")
    die = figure(r"die um2 = ([\d.]+)", text, "die area", "power.log")
    cells = figure(r"logic cell um2 = ([\d.]+)", text, "cell area", "power.log")

    violations = drc(gds, work)
    errors = lvs(gds, odb, work)
    plot_layout(gds, work)

    for view in VIEWS:
        print(f"setup_slack_ns_{view.lower()} = {setup[view]:.3f}")
        print(f"hold_slack_ns_{view.lower()} = {hold[view]:.3f}")
    for side, slacks in (("setup", setup), ("hold", hold)):
        view, slack = worst(slacks)
        print(f"* worst {side} at {view}", file=sys.stderr)
        print(f"{side}_slack_ns = {slack:.3f}")
    print(f"drc_violations = {violations}")
    print(f"lvs_errors = {errors}")
    print(f"antenna_violations = {antenna:.0f}")
    print(f"area_um2 = {die:.0f}")
    print(f"cell_area_um2 = {cells:.0f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
