"""The `flow` command bench: the trim search placed and routed with the kit's cells (flow/, OpenROAD
flow scripts), judged from the finished flow's own files (architecture, 'Benches and figures').

Run by signoff once (no corners: the flow times the slow and the fast Liberty corner itself), from the
project's root, after `make flow` has run the flow into build/flow (the bench's command does both).
Reads the results folder given as the first argument (default the flow's under build/flow); a missing
file, a tool that fails or a report that cannot be read fails the run: nothing is taken as zero.

1. sta:  OpenROAD on 6_final.odb with 6_final.spef at the slow (1.08 V, 125 C) and the fast (1.32 V,
         -40 C) Liberty corner (flow/figures.tcl): worst setup and hold slack, antenna violations of
         the routed wires (check_antennas), die and cell areas; the routed netlist as CDL.
2. drc:  the kit's KLayout DRC (libs.tech/klayout/tech/drc/run_drc.py) on 6_final.gds, every rule
         but density (metal density is judged on the chip that holds the block, after its fill).
3. lvs:  the kit's KLayout LVS (libs.tech/klayout/tech/lvs/run_lvs.py) of 6_final.gds against the
         routed netlist with the kit's standard-cell CDL (the flow's own `make lvs` fails as installed).
4. route: the detailed router's own DRC count (5_route_drc.rpt).
Also checks that the flow's clock (flow/constraint.sdc) is the search's bench clock
(rtl/tot_typical.svh). Prints clk_period_ns setup_slack_ns hold_slack_ns (and per corner)
drc_violations route_drc_violations
antenna_violations lvs_mismatch (0 when the netlists match) area_um2 cell_area_um2 cells.

"""
import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasureError, design

RESULTS = Path("build/flow/results/ihp-sg13g2/trim_search/base")
TOP = "trim_search"
TIMEOUT = 1200


def kit_klayout():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    if not pdk.is_dir():
        raise MeasureError(f"{pdk}: the kit's KLayout decks are not there")
    return pdk


def run(cmd, log, cwd=None, env=None):
    try:
        proc = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{cmd[0]} timed out after {TIMEOUT} s") from None
    text = proc.stdout + proc.stderr
    log.write_text(text)
    return proc.returncode, text


def figures(text, names):
    found = {}
    for name in names:
        hits = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.M)
        if len(hits) != 1:
            raise MeasureError(f"{name}: expected one value in the tool's output, found {len(hits)}")
        found[name] = float(hits[0])
    return found


def sta(results, work):
    cdl = work / f"{TOP}.cdl"
    env = dict(os.environ, RESULTS=str(results.resolve()), CDL_OUT=str(cdl))
    rc, text = run(["openroad", "-no_init", "-exit", str(design.ROOT / "flow" / "figures.tcl")],
                   work / "sta.log", env=env)
    if rc != 0 or re.search(r"^\[ERROR", text, re.M):
        raise MeasureError(f"openroad failed on the final database (exit {rc}); see {work / 'sta.log'}")
    names = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
             "setup_slack_ns", "hold_slack_ns", "antenna_violations",
             "width_um", "height_um", "area_um2", "cell_area_um2", "cells"]
    found = figures(text, names)
    if not cdl.is_file() or not re.search(rf"^\.subckt\s+{TOP}\b", cdl.read_text(), re.M | re.I):
        raise MeasureError(f"{cdl}: the routed netlist was not written")
    return found, cdl


def drc(gds, work):
    folder = work / "drc"
    folder.mkdir(exist_ok=True)
    cmd = [sys.executable, str(kit_klayout() / "drc" / "run_drc.py"), f"--path={gds}",
           f"--run_dir={folder}", f"--topcell={TOP}", "--no_density", "--mp=1"]
    rc, text = run(cmd, work / "drc.log")
    dbs = sorted(folder.glob("*.lyrdb"))
    if not dbs:
        raise MeasureError(f"the kit's DRC wrote no report (exit {rc}); see {work / 'drc.log'}")
    count = sum(db.read_text().count("<item>") for db in dbs)
    return count


def lvs(gds, cdl, work):
    """The routed netlist followed by the kit's standard cells' schematics, against the GDS."""
    folder = work / "lvs"
    folder.mkdir(exist_ok=True)
    cells = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2" / "cdl" / "sg13g2_stdcell.cdl"
    if not os.environ.get("FLOW_HOME") or not cells.is_file():
        raise MeasureError(f"{cells}: the kit's standard-cell CDL is missing")
    netlist = work / f"{TOP}_lvs.cdl"
    netlist.write_text(cdl.read_text() + "\n" + cells.read_text())
    cmd = [sys.executable, str(kit_klayout() / "lvs" / "run_lvs.py"), f"--layout={gds}",
           f"--netlist={netlist}", f"--run_dir={folder}", f"--topcell={TOP}", "--run_mode=deep"]
    rc, text = run(cmd, work / "lvs.log")
    if "Congratulations! Netlists match." in text:
        return 0
    if "ERROR : Netlists don't match" in text:
        return 1
    raise MeasureError(f"the kit's LVS gave no verdict (exit {rc}); see {work / 'lvs.log'}")


def route_drc(results):
    rpt = results.parent.parent.parent.parent / "reports" / "ihp-sg13g2" / TOP / "base" / "5_route_drc.rpt"
    if not rpt.is_file():
        raise MeasureError(f"{rpt}: the router's DRC report is missing")
    return sum(1 for line in rpt.read_text().splitlines() if line.startswith("violation type"))


def clock_ns():
    """The period the flow closed at (flow/constraint.sdc), which must be the search's bench clock
    (rtl/tot_typical.svh, read by the logic and trim benches)."""
    sdc = (design.ROOT / "flow" / "constraint.sdc").read_text()
    found = re.findall(r"^set clk_period ([0-9.]+)\s*$", sdc, re.M)
    if len(found) != 1:
        raise MeasureError(f"flow/constraint.sdc: expected one clk_period, found {len(found)}")
    period = float(found[0])
    bench = design._define("ARUTRIM_CLK_PS") / 1000.0
    if abs(period - bench) > 1e-9:
        raise MeasureError(f"the flow closes at {period} ns but the benches clock at {bench} ns")
    return period


def main(argv):
    results = Path(argv[1]) if len(argv) > 1 else RESULTS
    period = clock_ns()
    for name in ["6_final.odb", "6_final.gds", "6_final.spef", "6_final.sdc", "6_final.v"]:
        if not (results / name).is_file():
            raise MeasureError(f"{results / name} is missing: run `make flow` first")
    work = Path(os.environ.get("SIGNOFF_DIR") or results.parent / "figures")
    work.mkdir(parents=True, exist_ok=True)
    found, cdl = sta(results, work)
    found["clk_period_ns"] = period
    gds = (results / "6_final.gds").resolve()
    found["drc_violations"] = drc(gds, work)
    found["route_drc_violations"] = route_drc(results)
    found["lvs_mismatch"] = lvs(gds, cdl, work)
    for name, value in found.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as err:
        print(f"flow: {err}", file=sys.stderr)
        sys.exit(1)
