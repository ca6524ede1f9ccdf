"""The `noisyhit` command bench: one `hit` pulse for each hit on a noisy edge (second review, case 3).

Run by signoff once per corner, from the project's root, with $SIGNOFF_DIR, $SIGNOFF_HEADER (models,
temperature, seed, vdd) and $SIGNOFF_NETLIST (the blocks).

1. size:  at code 8, the channel's .noise at din over 1 kHz to 10 GHz (sigma_V, as the noise bench
          reads it), the .ac transfer from a current at `in` to din, and a noise-free 1600 e pulse
          that sets the threshold vth = din baseline + half the amplitude (800 e).
2. hits:  N_HITS hits of 1600 e, one every HIT_PERIOD, with a seeded Gaussian current at `in`
          (ngspice's trrandom, a new value every STEP, seeded by the run's header, `.option seed`):
          its level is sized so
          that the din noise it makes through the channel's own transfer equals sigma_V of step 1.
          trrandom repeats with its seed; trnoise does not, so it is not used.
Counts hit's rising edges in each hit's window and outside them. Prints sigma_mv, inj_noise_pa
(the current's rms), din_noise_mv (din's rms before the first hit: the check that the current
makes the noise of .noise), hits, hit_pulses_max (the most rising edges in one hit's window),
hits_missed, false_hits (rising edges before the first hit), iref_na, ic_ua.

The stepped current has a sinc^2 spectrum to about 1 / (2 STEP): noise above that (part of the
series noise) is carried at lower frequencies instead, with the same total at din.
"""

import numpy as np

from . import MeasureError, run_bench, design, measure, rawfile
from .post import currents, emit
from .trim import deck, ngspice, spiceinit

T_HIT = 100e-9          # the noise-free sizing pulse
N_HITS = 20
HIT_PERIOD = 250e-9     # ToT is under 70 ns and the return to 5% under 200 ns at every code
T_FIRST = 400e-9        # the first noisy hit; the time before it shows false hits and din's noise
STEP = 1e-9             # a new random value every 1 ns: flat to about 400 MHz, past din's bandwidth
                        # (its 10-90% rise is 1.2 to 2.2 ns)
Q_E = 1.602176634e-19


def size_deck():
    lines = [
        "vdd vdd 0 {vdd}",
        f"xdet in 0 detector q_e=1600 t_hit={T_HIT!r} ileak=1e-10",
        "vnin nin 0 dc 0 ac 1",
        "rnin nin 0 1k",
        "iac in 0 dc 0 ac 1",
    ]
    control = [
        "noise v(x1.din) vnin dec 20 1k 10G 1",
        "setplot noise1",
        "write size_noise.raw onoise_spectrum",
        "ac dec 20 1k 10G",
        "write size_ac.raw v(x1.din)",
        "save v(x1.din) v(hit) i(v.x1.viref) i(v.x1.vie)",
        "tran 0.1n 400n 0 2n",
        "let iref = i(v.x1.viref)",
        "let ic = i(v.x1.vie)",
        "write size_tran.raw v(x1.din) v(hit) iref ic",
    ]
    return deck("size", 8, lines, control, bench="noisyhit")


def hits_deck(vth, sigma_i):
    qe = 1600 * Q_E
    ipk = 2 * qe / (0.1e-9 + 1e-9)     # the detector's triangle: 0.1 ns rise, 1 ns fall
    pwl = ["0 0"]
    for k in range(N_HITS):
        t0 = T_FIRST + k * HIT_PERIOD
        pwl.append(f"{t0!r} 0 {t0 + 0.1e-9!r} {ipk!r} {t0 + 1.1e-9!r} 0")
    stop = T_FIRST + N_HITS * HIT_PERIOD
    lines = [
        "vdd vdd 0 {vdd}",
        "xdet in 0 detector q_e=0 ileak=1e-10",
        "ihits in 0 pwl(" + " ".join(pwl) + ")",
        # the seeded noise current at the CSA input, drawn from `in` like the detector's charge
        f"inoise in 0 dc 0 trrandom(2 {STEP!r} 0 {sigma_i!r} 0)",
    ]
    control = [
        # vth set before the operating point: a step in the run would kick din through the
        # discriminator's input for microseconds (the high pass's R C); this bench runs nominal
        # corners only, whose operating point converges with the threshold set
        f"alter vth = {vth!r}",
        "save v(x1.din) v(hit) i(v.x1.viref) i(v.x1.vie)",
        f"tran 0.1n {stop!r} 0 {STEP!r}",
        "let iref = i(v.x1.viref)",
        "let ic = i(v.x1.vie)",
        "write hits.raw v(x1.din) v(hit) iref ic",
    ]
    return deck("hits", 8, lines, control, bench="noisyhit"), stop


def sized_current(noise, ac, sigma_v):
    """rms of the stepped current whose din variance equals sigma_v^2: one-sided spectrum of a
    sample-and-hold Gaussian of rms s and step T is 2 s^2 T sinc^2(f T)."""
    f = ac.scale.real
    h2 = np.abs(ac["v(x1.din)"]) ** 2
    shape = 2 * STEP * np.sinc(f * STEP) ** 2
    keep = (f >= measure.NOISE_BAND[0] * 0.9999) & (f <= measure.NOISE_BAND[1] * 1.0001)
    g = h2[keep] * shape[keep]
    gain = float(np.sum(0.5 * (g[1:] + g[:-1]) * np.diff(f[keep])))
    if not gain > 0:
        raise MeasureError("the transfer from `in` to din is zero")
    return float(sigma_v / np.sqrt(gain))


def main():
    folder = design.run_dir()
    vdd = design.vdd()
    spiceinit(folder)
    ngspice(folder, "size", size_deck())
    noise = rawfile.read_plot(folder / "size_noise.raw")
    ac = rawfile.read_plot(folder / "size_ac.raw")
    tr = rawfile.read_plot(folder / "size_tran.raw")
    sigma_v = measure.integrate_noise(noise.scale, noise["onoise_spectrum"])
    base, a_din, _ = measure.pulse(tr.scale, tr["v(x1.din)"], T_HIT)
    vth = base + a_din / 2
    sigma_i = sized_current(noise, ac, sigma_v)
    text, stop = hits_deck(vth, sigma_i)
    ngspice(folder, "hits", text)
    run = rawfile.read_plot(folder / "hits.raw")
    t, hit = run.scale, run["v(hit)"]
    if t[-1] < stop * 0.999:
        raise MeasureError(f"the hits run stopped at {t[-1] * 1e6:.2f} us of {stop * 1e6:.2f} us")
    rises = np.array(measure.crossings(t, hit, vdd / 2, "rise"))
    false = int(np.count_nonzero(rises < T_FIRST))
    per_hit = [int(np.count_nonzero((rises >= T_FIRST + k * HIT_PERIOD) &
                                    (rises < T_FIRST + (k + 1) * HIT_PERIOD))) for k in range(N_HITS)]
    iref, ic = currents(run, T_FIRST - 15e-9, T_FIRST)
    din = run["v(x1.din)"]
    din_rms = np.sqrt(measure.window_mean(t, (din - measure.window_mean(t, din, 100e-9, T_FIRST)) ** 2,
                                          100e-9, T_FIRST))
    emit("sigma_mv", sigma_v * 1e3)
    emit("din_noise_mv", din_rms * 1e3)
    emit("din_amp_mv", a_din * 1e3)
    emit("inj_noise_pa", sigma_i * 1e12)
    emit("hits", N_HITS)
    emit("hit_pulses_max", max(per_hit))
    emit("hits_missed", per_hit.count(0))
    emit("false_hits", false)
    emit("iref_na", iref)
    emit("ic_ua", ic)


if __name__ == "__main__":
    run_bench("noisyhit", main)
