"""The `trim` command bench (architecture, 'Trim search'; review R4, R6, R8, R16).

Run by signoff once per corner and mismatch sample, from the project's root, with $SIGNOFF_DIR,
$SIGNOFF_HEADER (models, temperature, seed, vdd) and $SIGNOFF_NETLIST (the blocks). Every deck
instantiates the same channel first, so one seed gives every deck the same mismatch sample.

1. cal:    code 8; the ideal 1600 e pulse at 100 ns and a falling step of INJ_PROBE_V on `inj` at
           600 ns (inj rests at the step's level from the operating point on). The pulse's din amplitude sets vth (baseline + half); the step's amplitude at amp
           against the pulse's scales the injection step (a per-die charge calibration).
2. mid:    the search's own first injection, at code 8 with vth set and the calibrated step: ToT
           before trim (tot_mid), and the step's amplitude at amp against the ideal pulse's in cal
           (q_inj_e, its charge in electrons by amplitude).
3. search: trim_search.sv under d_cosim (Icarus), the bench clock (rtl/tot_typical.svh, 500 MHz)
           inside Icarus, inj stepped
           from the calibrated level; fails when done has not risen by SEARCH_END.
4. final:  in the same transient, one dead time after SEARCH_END, the ideal 1600 e pulse at the
           found code: ToT, its distance from the typical ToT, undershoot and settling at amp. The
           channel reaches the found code by the search's own steps, so no run solves a cold
           operating point at a code other than 8.
Prints q_inj_e inj_step_mv code done in_window error tot_ns tot_err_pct tot_mid_ns tot_mid_err_pct
undershoot_pct settle_ns iref_na ic_ua search_wall_s cosim_reversals cosim_late_ns. Exits non-zero on any failed simulation or
measurement.
"""
import os
import re
import shutil
import subprocess
import tempfile
import time
import tomllib
from pathlib import Path

import numpy as np

from . import MeasureError, run_bench, design, measure, rawfile
from .post import currents, emit, transients

T_HIT = 100e-9
T_INJ = 600e-9
INJ_PROBE_V = 0.1          # the first, uncalibrated injection step
SEARCH_END = 130e-6        # 2 us start + 5 x (25 us dead time + a count) with margin (bench/trim_cosim.sv)
T_FINAL = 155e-6           # the final ideal pulse: one 25 us dead time after SEARCH_END
FINAL_STOP = T_FINAL + 450e-9   # settle is read over at least 400 ns after the pulse
TOT_SPAN = 80e-9           # the final pulse's ToT lies inside this span after T_FINAL (38.5 ns at most in window)
T_VTH = 1e-6               # the search deck's threshold steps in here, before the first injection (2 us)
TMAX_SEARCH = 250e-9       # the search transient's largest step: the dead times are the servo's us settling

# Where Newton, gmin and source stepping all fail on an operating point, ngspice finds it by a
# transient with the supplies ramped: the [spice] init of the project's configuration, which the
# command benches' own .spiceinit carries too.
OPTRAN = tomllib.loads((design.ROOT / "signoff" / "arutrim_csa.toml").read_text())["spice"]["init"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def env(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set: run under signoff")
    return value


def spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *OPTRAN]
    lines += [f"osdi {pdk / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{design.ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(title, code, lines, control, bench="trim"):
    """A deck of a command bench: the run's header and blocks, the bench fixture, then its lines."""
    return "\n".join([
        f"arutrim_csa {bench} bench: {title}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {design.ROOT / 'bench' / 'fixture.spice'}",
        *lines,
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        f".param code={code}",
        ".end", ""])


def ngspice(folder, name, text):
    """Run one deck; any error, a stopped solver or a non-zero exit fails the run."""
    path = folder / f"{name}.spice"
    path.write_text(text)
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except OSError as err:
        raise MeasureError(f"ngspice {name} could not start: {err}") from None
    text = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(text)
    # The Icarus shim reports an analog step that ngspice rejected after Icarus had moved on as
    # 'time reversal (t_digital->t_analog)': Icarus cannot go back, so an input edge inside that
    # interval would reach the search late. The caller checks hit's edges against the intervals.
    reversals = [(float(b), float(a)) for a, b in
                 re.findall(r"time reversal \(([-+.\de]+)->([-+.\de]+)\) in Icarus Shim", text)]
    bad = [l for l in text.splitlines()
           if re.search(r"(?i)\berror\b|timestep too small", l)
           and "in Icarus Shim VPI" not in l]
    if proc.returncode != 0 or bad:
        raise MeasureError(f"ngspice {name} failed (exit {proc.returncode}): {'; '.join(bad[:3])}")
    return reversals


PROBES = "v(x1.amp) v(x1.din) v(hit) v(vth) iref ic"
LETS = ["let iref = i(v.x1.viref)", "let ic = i(v.x1.vie)"]
SAVES = "save v(x1.amp) v(x1.din) v(hit) v(vth) i(v.x1.viref) i(v.x1.vie)"


def breakpoints(*windows, step=0.5e-9):
    """PWL corners every `step` over each window (t0, t1) or (t0, t1, own step): each corner is a
    solver breakpoint, so the waveforms there are read across that step, not across one long solver
    step. (A pulse train does the same but holds the solver's step down over the whole run.)"""
    corners = ["0 0"]
    for window in windows:
        t0, t1 = window[:2]
        dt = window[2] if len(window) > 2 else step
        n = int(round((t1 - t0) / dt))
        corners += [f"{t0 + k * dt!r} {1e-3 * (k % 2)!r}" for k in range(n + 1)]
    return " ".join(corners)


def vth_step(vdd, vth, t_step):
    """The control line that holds vth at its idle level (vdd, out of din's reach) from the operating
    point on and steps it to `vth` at t_step: every deck then solves the operating point with the
    discriminator idle. (A threshold just over din's baseline at the operating point failed to
    converge in the bias HBT at 2 of 20 slow samples, doc/failures.md.)"""
    return f"alter @vth[pwl] = [ 0 {vdd!r} {t_step!r} {vdd!r} {t_step + 1e-9!r} {vth!r} ]"


def pulse_deck(title, code, vth, inj_v, stop):
    """The ideal 1600 e pulse at T_HIT and a falling step of inj_v on `inj` at T_INJ; inj rests at
    inj_v from the operating point on, so the run starts with no step."""
    lines = [
        "vdd vdd 0 {vdd}",
        f"xdet in 0 detector q_e=1600 t_hit={T_HIT!r} ileak=1e-10",
    ]
    control = [
        f"alter vth = {vth!r}",
        f"alter @vinj[dc] = {inj_v!r}",
        f"alter @vinj[pwl] = [ 0 {inj_v!r} {T_INJ!r} {inj_v!r} {T_INJ + 0.5e-9!r} 0 ]",
        SAVES,
        f"tran 0.1n {stop!r} 0 2n",
        *LETS,
        f"write {title}.raw {PROBES}",
    ]
    return deck(title, code, lines, control)


def amp_of(t, v, t0):
    return measure.pulse(t, v, t0)[1]


def late_edges(t, hit, vdd, reversals):
    """How late the search may have seen hit's edges: the longest reversal interval holding an edge."""
    edges = measure.crossings(t, hit, vdd / 2)
    late = 0.0
    for t_ana, t_dig in reversals:
        if any(t_ana <= e <= t_dig for e in edges):
            late = max(late, t_dig - t_ana)
    return late


def run_search(folder, vdd, vth, inj_v):
    """The search, then the ideal pulse at the found code, in one transient."""
    # ngspice lower-cases the d_cosim path it is given: the compiled search lives in a folder of its
    # own under /tmp whose name has no capitals, whatever the project's path
    scratch = Path(tempfile.mkdtemp(prefix="arutrim_trim_", dir="/tmp"))
    try:
        return _run_search(folder, scratch / "trim.vvp", vdd, vth, inj_v)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def _run_search(folder, vvp, vdd, vth, inj_v):
    if str(vvp) != str(vvp).lower():
        raise MeasureError(f"{vvp}: ngspice would lower-case this path")
    cmd = ["iverilog", "-g2012", "-I", str(design.ROOT / "rtl"), "-o", str(vvp),
           str(design.ROOT / "rtl" / "trim_search.sv"), str(design.ROOT / "bench" / "trim_cosim.sv")]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        raise MeasureError(f"iverilog failed: {proc.stderr.strip()}")
    lines = [
        "vdd vdd 0 {vdd}",
        f"xdet in 0 detector q_e=1600 t_hit={T_FINAL!r} ileak=1e-10",
        # time points every 0.5 ns over the final pulse's ToT (PWL corners are breakpoints), every 2 ns
        # over its settling (read to 5 % of the amplitude against a 200 ns limit); the search's own
        # counts, and the first one read as tot_mid, rest on the solver's steps at hit's edges
        f"vbrk nbrk 0 pwl({breakpoints((T_FINAL - 20e-9, T_FINAL + TOT_SPAN), (T_FINAL + TOT_SPAN + 2e-9, FINAL_STOP, 2e-9))})",
        "rbrk nbrk 0 1k",
        # hit into the search; the search's code, injection and flags back to the channel
        "ahit [hit] [hitd] a2d",
        f".model a2d adc_bridge in_low={vdd / 2!r} in_high={vdd / 2!r} rise_delay=1e-12 fall_delay=1e-12",
        "asearch [hitd] [d_t3 d_t2 d_t1 d_t0 d_inj d_done d_win d_err] null search",
        f'.model search d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
        "abits [d_t3 d_t2 d_t1 d_t0 d_done d_win d_err] [s_t3 s_t2 s_t1 s_t0 s_done s_win s_err] d2a",
        f".model d2a dac_bridge out_low=0 out_high={vdd!r} t_rise=0.2n t_fall=0.2n",
        "ainj [d_inj] [s_inj] d2ainj",
        f".model d2ainj dac_bridge out_low=0 out_high={inj_v!r} t_rise=0.5n t_fall=0.5n",
        # the fixture's fixed code and injection sources give way to the search's
        "ebt0 t0s 0 s_t0 0 1", "ebt1 t1s 0 s_t1 0 1", "ebt2 t2s 0 s_t2 0 1", "ebt3 t3s 0 s_t3 0 1",
        "ebinj injs 0 s_inj 0 1",
    ]
    control = [
        vth_step(vdd, vth, T_VTH),
        "save v(s_t3) v(s_t2) v(s_t1) v(s_t0) v(s_done) v(s_win) v(s_err) v(hit) v(x1.amp) v(injs) "
        "i(v.x1.viref) i(v.x1.vie)",
        f"tran 1n {FINAL_STOP!r} 0 {TMAX_SEARCH!r}",
        *LETS,
        "write search.raw v(s_t3) v(s_t2) v(s_t1) v(s_t0) v(s_done) v(s_win) v(s_err) v(hit) v(x1.amp) "
        "v(injs) iref ic",
    ]
    text = deck("search", 8, lines, control)
    # the search drives the channel's code and inj pins: rewire the fixture's sources to it
    text = text.replace(f".include {design.ROOT / 'bench' / 'fixture.spice'}",
                        search_fixture())
    start = time.monotonic()
    reversals = ngspice(folder, "search", text)
    wall = time.monotonic() - start
    run = rawfile.read_plot(folder / "search.raw")
    t = run.scale
    if t[-1] < FINAL_STOP * 0.999:
        raise MeasureError(f"the search run stopped at {t[-1] * 1e6:.2f} us")
    at_end = t <= SEARCH_END
    done = float(run["v(s_done)"][at_end][-1]) > vdd / 2
    if not done:
        raise MeasureError(f"the trim search's done has not risen by {SEARCH_END * 1e6:.0f} us")
    search = t < T_FINAL - 1e-6
    late = late_edges(t[search], run["v(hit)"][search], vdd, reversals)
    if late > design.clock_period_s():
        raise MeasureError(f"the co-simulation let a hit edge reach the search {late * 1e9:.2f} ns late "
                           "(more than one bench clock)")
    bits = [float(run[f"v(s_t{k})"][at_end][-1]) > vdd / 2 for k in range(4)]
    code = sum(1 << k for k, b in enumerate(bits) if b)
    flags = [float(run[f"v(s_{k})"][at_end][-1]) > vdd / 2 for k in ("win", "err")]
    return code, flags[0], flags[1], wall, len(reversals), late, run


def search_fixture():
    """The bench fixture with the channel's code and inj pins on the search's outputs."""
    text = (design.ROOT / "bench" / "fixture.spice").read_text()
    text = text.replace(".include netlist/", f".include {design.ROOT}/netlist/")
    text = text.replace(".include bench/", f".include {design.ROOT}/bench/")
    out = []
    for line in text.splitlines():
        if re.match(r"^(vt[0-3]|vinj)\s", line):
            continue
        if line.startswith("x1 "):
            line = "x1 vdd 0 in injs vbl vth t0s t1s t2s t3s hit arutrim_csa"
        out.append(line)
    return "\n".join(out)


def main():
    folder = design.run_dir()
    vdd = design.vdd()
    spiceinit(folder)
    typ = design.tot_typical_ns()
    # 1. calibration at code 8
    ngspice(folder, "cal", pulse_deck("cal", 8, vdd, INJ_PROBE_V, 1.0e-6))
    cal = rawfile.read_plot(folder / "cal.raw")
    t = cal.scale
    seg = t < T_INJ - 20e-9            # the ideal pulse's record, before the probe step
    base_din, a_din, _ = measure.pulse(t[seg], cal["v(x1.din)"][seg], T_HIT)
    a_ideal = amp_of(t[seg], cal["v(x1.amp)"][seg], T_HIT)
    a_probe = amp_of(t, cal["v(x1.amp)"], T_INJ)
    inj_v = INJ_PROBE_V * a_ideal / a_probe
    vth = base_din + a_din / 2
    # 3. the search
    code, in_window, error, wall, n_rev, late, run = run_search(folder, vdd, vth, inj_v)
    # 2. before trim: the search's first injection (code 8, the calibrated step)
    ts = run.scale
    t_inj1 = measure.first_crossing(ts, run["v(injs)"], inj_v / 2, "fall", 1e-6, "first injection")
    first = (ts >= t_inj1 - 1e-6) & (ts < t_inj1 + 2e-6)
    tot_mid, _ = measure.tot(ts[first], run["v(hit)"][first], vdd, t_inj1 - 5e-9)
    a_inj = amp_of(ts[first], run["v(x1.amp)"][first], t_inj1)
    q_inj = design.ELECTRONS_REF * a_inj / a_ideal
    # 4. the ideal pulse at the found code, in the search's transient
    tf = run.scale
    fin = tf >= T_FINAL - 1e-6
    tot, _ = measure.tot(tf[fin], run["v(hit)"][fin], vdd, T_FINAL - 5e-9)
    under = measure.undershoot(tf[fin], run["v(x1.amp)"][fin], T_FINAL)
    settle = measure.settle(tf[fin], run["v(x1.amp)"][fin], T_FINAL)
    iref, ic = currents(run, T_FINAL - 15e-9, T_FINAL)
    emit("q_inj_e", q_inj)
    emit("inj_step_mv", inj_v * 1e3)
    emit("code", code)
    emit("done", 1)
    emit("in_window", int(in_window))
    emit("error", int(error))
    emit("tot_ns", tot * 1e9)
    emit("tot_err_pct", abs(tot * 1e9 - typ) / typ * 100)
    emit("tot_mid_ns", tot_mid * 1e9)
    emit("tot_mid_err_pct", abs(tot_mid * 1e9 - typ) / typ * 100)
    emit("undershoot_pct", under * 100)
    emit("settle_ns", settle * 1e9)
    emit("iref_na", iref)
    emit("ic_ua", ic)
    emit("search_wall_s", wall)
    emit("cosim_reversals", n_rev)
    emit("cosim_late_ns", late * 1e9)


if __name__ == "__main__":
    run_bench("trim", main)
