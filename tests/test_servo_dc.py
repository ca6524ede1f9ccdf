"""Reviews R2 and R13 at the channel's operating point: the servo, not the nA mirror, carries the
HBT's base current, so it holds V(s) = V(in) and the HBT runs at its collector current. The planted
fault tests/faults/servo_open.patch must make this test fail ('the servo does not hold').

Runs ngspice on the kit's typical models; a missing ngspice or kit fails the test, never skips it."""
import os
import shutil
import subprocess
from pathlib import Path

from arutrim import design, rawfile

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
BLOCKS = ["bias", "trimdac", "csa", "fb", "core", "sfhp", "disc", "inj"]


def deck(root):
    models = KIT / "models"
    return "\n".join([
        "channel operating point, tt",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        ".option method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=1.2",
        *[f".include {root}/netlist/{b}.spice" for b in BLOCKS],
        f".include {root}/bench/fixture.spice",
        "vdd vdd 0 {vdd}",
        "xdet in 0 detector q_e=0 ileak=1e-10",
        ".control",
        "set num_threads=1",
        "save v(x1.s) v(in) i(v.x1.vie)",
        "op",
        "let vsd = v(x1.s) - v(in)",
        "let ic = i(v.x1.vie)",
        "write op.raw vsd ic",
        ".endc",
        ".end", ""])


def test_servo_holds_the_mirror_at_zero_vsd(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert (KIT / "models" / "cornerHBT.lib").is_file(), f"the kit's models are not under {KIT}"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {KIT / 'osdi' / name}\n" for name in OSDI) + f"setcs sourcepath = ( $sourcepath '{design.ROOT}' )\n")
    (tmp_path / "op.spice").write_text(deck(design.ROOT))
    proc = subprocess.run(["ngspice", "-b", "op.spice"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=600)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    op = rawfile.read_plot(tmp_path / "op.raw")
    vsd = float(op["v(vsd)" if "v(vsd)" in op else "vsd"][0])
    ic = abs(float(op["i(ic)" if "i(ic)" in op else "ic"][0]))
    assert abs(vsd) < 2e-3, f"the servo does not hold V(s) = V(in): {vsd * 1e3:.1f} mV"
    assert ic >= design.IC_UA_DESIGN * 1e-6 / 2, f"the servo does not hold the HBT on: {ic * 1e6:.2f} uA"
