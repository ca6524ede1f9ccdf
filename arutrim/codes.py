"""The `codes` command bench: ToT of the 1600 e hit at every trim code, from transients (review R5,
R24), and the settling of `ifb` after a code step (review R3).

Run by signoff once per corner, from the project's root, with $SIGNOFF_DIR, $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Every code is reached inside one transient that starts from the operating point at
code 8, so no run solves a cold operating point at another code.

1. thr:    code 8, 1600 e at T_HIT: the din amplitude sets vth = din baseline + half of it (800 e).
2. sweep:  one transient: code 8 for the first window, then codes 0 to 15, one window of WINDOW each
           (the code's bits step at the window's start, 1 ns edges); 1600 e at HIT_AT into each
           window, after the servo, the high pass and ifb have settled; time points every 0.5 ns
           over each hit's first 120 ns.
Prints tot_c0_ns .. tot_c15_ns, tot_ratio_0_8, tot_ratio_15_8, lsb_max_pct (the largest ToT step
between adjacent codes), hit_pulses_max, ifb_settle_us (ifb to within 2% of its step after the
code steps from 8 to 9), iref_na, ic_ua.
"""

import numpy as np

from . import MeasureError, run_bench, design, measure, rawfile
from .post import currents, emit
from .trim import breakpoints, deck, ngspice, spiceinit, vth_step

T_HIT = 100e-9
WINDOW = 8e-6           # ifb settles to 2% in about 5 us after a code step; the servo in 3 to 5 tau
HIT_AT = 7.5e-6         # the hit, from the window's start
EDGE = 1e-9
SCHEDULE = [8] + list(range(16))
Q_E = 1.602176634e-19


def thr_deck():
    lines = ["vdd vdd 0 {vdd}", f"xdet in 0 detector q_e=1600 t_hit={T_HIT!r} ileak=1e-10"]
    control = ["save v(x1.din) v(hit)", "tran 0.1n 400n 0 2n", "write thr.raw v(x1.din) v(hit)"]
    return deck("thr", 8, lines, control, bench="codes")


def bit_pwl(bit, vdd):
    points = [(0.0, vdd * ((SCHEDULE[0] >> bit) & 1))]
    for j in range(1, len(SCHEDULE)):
        before = vdd * ((SCHEDULE[j - 1] >> bit) & 1)
        after = vdd * ((SCHEDULE[j] >> bit) & 1)
        if before != after:
            t = j * WINDOW
            points += [(t, before), (t + EDGE, after)]
    return " ".join(f"{t!r} {v!r}" for t, v in points)


def sweep_deck(vth, vdd):
    qe = 1600 * Q_E
    ipk = 2 * qe / (0.1e-9 + 1e-9)     # the detector's triangle: 0.1 ns rise, 1 ns fall
    hits, windows = ["0 0"], []
    for j in range(len(SCHEDULE)):
        t0 = j * WINDOW + HIT_AT
        hits.append(f"{t0!r} 0 {t0 + 0.1e-9!r} {ipk!r} {t0 + 1.1e-9!r} 0")
        windows.append((t0 - 10e-9, t0 + 120e-9))
    stop = len(SCHEDULE) * WINDOW
    lines = [
        "vdd vdd 0 {vdd}",
        "xdet in 0 detector q_e=0 ileak=1e-10",
        "ihits in 0 pwl(" + " ".join(hits) + ")",
        f"vbrk nbrk 0 pwl({breakpoints(*windows)})",
        "rbrk nbrk 0 1k",
    ]
    control = [vth_step(vdd, vth, 1e-6)]          # before the first window's hit at 7.5 us
    control += [f"alter @vt{b}[pwl] = [ {bit_pwl(b, vdd)} ]" for b in range(4)]
    control += [
        "save v(x1.din) v(x1.ifb) v(hit) i(v.x1.viref) i(v.x1.vie)",
        f"tran 1n {stop!r} 0 20n",
        "let iref = i(v.x1.viref)",
        "let ic = i(v.x1.vie)",
        "write sweep.raw v(x1.din) v(x1.ifb) v(hit) iref ic",
    ]
    return deck("sweep", 8, lines, control, bench="codes"), stop


def main():
    folder = design.run_dir()
    vdd = design.vdd()
    spiceinit(folder)
    ngspice(folder, "thr", thr_deck())
    thr = rawfile.read_plot(folder / "thr.raw")
    base, a_din, _ = measure.pulse(thr.scale, thr["v(x1.din)"], T_HIT)
    vth = base + a_din / 2
    text, stop = sweep_deck(vth, vdd)
    ngspice(folder, "sweep", text)
    run = rawfile.read_plot(folder / "sweep.raw")
    t, hit = run.scale, run["v(hit)"]
    if t[-1] < stop * 0.999:
        raise MeasureError(f"the sweep stopped at {t[-1] * 1e6:.2f} us of {stop * 1e6:.2f} us")
    tots, pulses = {}, []
    for j, code in enumerate(SCHEDULE):
        t0, t1 = j * WINDOW + HIT_AT, (j + 1) * WINDOW
        seg = (t >= t0 - 20e-9) & (t < t1)
        tot, _ = measure.tot(t[seg], hit[seg], vdd, t0 - 5e-9)
        pulses.append(len(measure.crossings(t[seg], hit[seg], vdd / 2, "rise", t0 - 5e-9)))
        if j > 0:
            tots[code] = tot
    # ifb after the code steps from 8 to 9 (the start of code 9's window), before its hit
    j9 = SCHEDULE.index(9, 1)
    t_step = j9 * WINDOW
    ifb = run["v(x1.ifb)"]
    before = measure.window_mean(t, ifb, t_step - 1e-6, t_step)
    final = measure.window_mean(t, ifb, t_step + HIT_AT - 1e-6, t_step + HIT_AT - 0.1e-6)
    step = final - before
    if abs(step) < 1e-4:
        raise MeasureError("ifb does not move on the code step")
    out = np.nonzero((t > t_step) & (t < t_step + HIT_AT - 0.1e-6) & (np.abs(ifb - final) > 0.02 * abs(step)))[0]
    if out.size == 0:
        raise MeasureError("ifb never leaves 2% of its step")
    settle = t[out[-1] + 1] - t_step
    iref, ic = currents(run, HIT_AT - 15e-9, HIT_AT)
    for k in range(16):
        emit(f"tot_c{k}_ns", tots[k] * 1e9)
    emit("tot_ratio_0_8", tots[0] / tots[8])
    emit("tot_ratio_15_8", tots[15] / tots[8])
    emit("lsb_max_pct", max(abs(1 - tots[k + 1] / tots[k]) for k in range(15)) * 100)
    emit("hit_pulses_max", max(pulses))
    emit("ifb_settle_us", settle * 1e6)
    emit("iref_na", iref)
    emit("ic_ua", ic)


if __name__ == "__main__":
    run_bench("codes", main)
