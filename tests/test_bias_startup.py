"""Review R10 at block level: the bias, loaded as the channel loads it, starts after a supply ramp
from a zero state and gives the trim DAC its reference current. It runs at the slow corner (ss,
wcs, 1.14 V, -20 C), where start-up is hardest: there the bias stays off without its start-up
injectors. The planted fault tests/faults/bias_no_startup.patch must make this test fail ('the
bias did not start').

Runs ngspice on the kit's slow corner models; a missing ngspice or kit fails the test, never skips it."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from arutrim import design, rawfile, measure

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def deck(root):
    models = KIT / "models"
    return f"""bias start-up from a zero state, slow
.lib {models}/cornerMOSlv.lib mos_ss
.lib {models}/cornerRES.lib res_wcs
.lib {models}/cornerCAP.lib cap_wcs
.lib {models}/cornerHBT.lib hbt_wcs
.option method=gear reltol=1e-4
.temp -20
.include {root}/netlist/bias.spice
.include {root}/netlist/trimdac.spice
vdd vdd 0 pwl(0 0 5u 1.14)
xb vdd 0 vpl vcas vnsf vndi vpb irefb vpd bias
vm irefb iref 0
xd vdd 0 iref 0 0 0 1.14 ifb trimdac
vifb ifb 0 0.45
* the consumers' reference copies, as the channel loads each output
xlpl dpl vpl vdd vdd sg13_lv_pmos w=1u l=1u
vdpl dpl 0 0.65
xlpb dpb vpb vdd vdd sg13_lv_pmos w=1u l=1u
vdpb dpb 0 0.65
xlsf dsf vnsf 0 0 sg13_lv_nmos w=1u l=1u
vdsf dsf 0 0.5
xldi ddi vndi 0 0 sg13_lv_nmos w=1u l=1u
vddi ddi 0 0.5
xlpd vdd vpd vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
.control
set num_threads=1
tran 10n 30u 0 20n uic
write start.raw i(vm)
.endc
.end
"""


def test_bias_starts_after_a_ramp_from_zero(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert (KIT / "models" / "cornerMOSlv.lib").is_file(), f"the kit's models are not under {KIT}"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {KIT / 'osdi' / name}\n" for name in OSDI))
    (tmp_path / "start.spice").write_text(deck(design.ROOT))
    proc = subprocess.run(["ngspice", "-b", "start.spice"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=600)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    run = rawfile.read_plot(tmp_path / "start.raw")
    iref_na = abs(measure.window_mean(run.scale, run["i(vm)"], 25e-6, 30e-6)) * 1e9
    assert iref_na >= design.IREF_NA_DESIGN / 2, f"the bias did not start: iref {iref_na:.3g} nA"
    assert iref_na <= design.IREF_NA_DESIGN * 1.5, f"iref {iref_na:.3g} nA is far above its design value"
