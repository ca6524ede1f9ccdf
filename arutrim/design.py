"""Design constants the benches share, each read from the one place that defines it."""
import os
import re
from pathlib import Path

from . import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TOT_FILE = ROOT / "rtl" / "tot_typical.svh"

# Design values of the two currents every bench prints (architecture, 'Budgets'; review R10): a run
# whose transient shows either under half of its design value fails, so a bias that never started
# cannot pass a max-only row.
IREF_NA_DESIGN = 50.0     # bias -> trimdac reference current (netlist/bias.spice), at the low end of its corners
IC_UA_DESIGN = 30.0       # HBT collector current at tt (netlist/csa.spice)

ELECTRONS_REF = 1600.0    # the reference hit


def _define(name, path=TOT_FILE):
    text = Path(path).read_text()
    found = re.findall(rf"^\s*`define\s+{name}\s+([0-9.]+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one `define {name}, found {len(found)}")
    return float(found[0])


def tot_typical_ns(path=TOT_FILE):
    """The typical ToT (1600 e, code 8, tt), from the one file that the search also reads."""
    return _define("ARUTRIM_TOT_TYP_NS", path)


def window_pct(path=TOT_FILE):
    return _define("ARUTRIM_WINDOW_PCT", path)


def clock_period_s(path=TOT_FILE):
    """The search's bench clock period: one count of ToT."""
    return _define("ARUTRIM_CLK_PS", path) * 1e-12


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set: run under signoff") from None


def temp():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set: run under signoff") from None


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d or not Path(d).is_dir():
        raise MeasureError("SIGNOFF_DIR is not set or not a folder: run under signoff")
    return Path(d)


def check_started(iref_na, ic_ua):
    """Review R10: fail the run when the bias or the HBT is off."""
    if not iref_na >= IREF_NA_DESIGN / 2:
        raise MeasureError(f"iref_na = {iref_na:.3g} is under half its design value {IREF_NA_DESIGN:g} nA: "
                           "the bias did not start")
    if not ic_ua >= IC_UA_DESIGN / 2:
        raise MeasureError(f"ic_ua = {ic_ua:.3g} is under half its design value {IC_UA_DESIGN:g} uA: "
                           "the HBT is off")
