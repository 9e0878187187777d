"""Builds sielto_tb and runs every cocotb test of tests/test_logic.py on one simulator."""
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = ["sielto_trim_pkg", "sielto_sync", "sielto_band", "sielto_cal", "sielto_lockdet",
       "sielto_refwatch", "sielto_regs", "sielto_seq", "sielto_logic"]
BUILD_ARGS = {"icarus": ["-g2012"], "verilator": ["-Wno-fatal", "-j", "1"]}


class SimError(Exception):
    """A simulator or build that cannot run (never a failing test)."""


def sources():
    files = [ROOT / "rtl" / f"{m}.sv" for m in RTL] + [ROOT / "tests" / "sielto_tb.sv"]
    if missing := [str(f.relative_to(ROOT)) for f in files if not f.exists()]:
        raise SimError(f"missing {', '.join(missing)}")
    return files


def run(sim, work, test_filter=None, module="test_logic"):
    """Returns (names of the tests run, names of those that failed)."""
    work = Path(work) / sim
    work.mkdir(parents=True, exist_ok=True)
    runner = get_runner(sim)
    try:
        runner.build(sources=sources(), hdl_toplevel="sielto_tb", build_dir=work,
                     build_args=BUILD_ARGS[sim], timescale=("1ns", "1ps"), always=True,
                     log_file=work / "build.log")
    except Exception as error:
        raise SimError(f"{sim}: build failed ({error}); see {work / 'build.log'}") from error
    results = work / "results.xml"
    results.unlink(missing_ok=True)
    if str(ROOT / "tests") not in sys.path:     # the runner hands sys.path to the simulator
        sys.path.insert(0, str(ROOT / "tests"))
    env = {"SIELTO_SIM": sim}
    try:
        runner.test(test_module=module, hdl_toplevel="sielto_tb", build_dir=work,
                    test_dir=work, results_xml=str(results), extra_env=env, seed=1,
                    test_filter=test_filter, log_file=work / "sim.log")
    except Exception as error:
        if not results.exists():
            raise SimError(f"{sim}: simulation did not run ({error}); see {work / 'sim.log'}") from error
    if not results.exists():
        raise SimError(f"{sim}: no results; see {work / 'sim.log'}")
    ran, failed = [], []
    for case in ET.parse(results).getroot().iter("testcase"):
        name = case.get("name")
        ran.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    if not ran:
        raise SimError(f"{sim}: no test ran; see {work / 'sim.log'}")
    return ran, failed
