"""Draws the datasheet's curves from one whole signoff run (generator of doc/plot_*.png).

    python3 doc/plots.py RUN_NAME [FOLDER]     (FOLDER is the run's --out, default
                                              build/signoff/arutrim_csa; needs matplotlib)

Each PNG names the run in its title. What it reads, all under FOLDER/spec:
- plot_pulse.png:  pulse/tt/pulse.raw at code 8: amp from the first transient (1600 e at 100 ns,
                   discriminator idle), din, vth and hit from the second (1600 e at 15.1 us).
- plot_noise.png:  noise/slow_hot_code_0/noise_spec.raw (the worst corner and code of the noise
                   rows): the output noise density at din and the five largest devices' densities.
- plot_trim.png:   trim/CORNER_sample_N/command.log: ToT before trim (tot_mid_ns, the search's first
                   injection at code 8) and after (tot_ns, the final ideal 1600 e pulse), 20 samples
                   at each corner, with the search's +-10 % window.
- plot_tot_q.png:  model/tt/command.log: ToT against charge at codes 0, 8 and 15, the
                   transistors (tot_tran_ns_qQ_cC) and the Verilog-A model (tot_model_ns_qQ_cC).
A file that is missing, or a figure that no log printed, stops the script with an error.
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from arutrim import design, rawfile  # noqa: E402

CORNERS = ["tt", "slow", "slow_hot", "fast", "fast_cold"]
CHARGES = [1000, 1600, 3200, 8000]
CODES = [0, 8, 15]


def figures(log):
    """The `name = value` lines of a post's or command's log."""
    if not log.is_file():
        raise SystemExit(f"plots: {log} is missing")
    return {m[0]: float(m[1]) for m in re.findall(r"^(\w+) = ([-+.\deE]+)\s*$", log.read_text(), re.M)}


def plot_pulse(plt, spec, run, out):
    plots = [p for p in rawfile.read(spec / "pulse" / "tt" / "pulse.raw") if "transient" in p.name.lower()]
    if len(plots) != 2:
        raise SystemExit("plots: pulse/tt/pulse.raw lacks its two transients")
    # run 1: the hit at 100 ns, discriminator idle (amp); run 2: the hit at 15.1 us with vth set
    r1, r2 = plots
    t1 = (r1.scale - 100e-9) * 1e9
    t2 = (r2.scale - 15.1e-6) * 1e9
    k1 = (t1 >= -20) & (t1 <= 200)
    k2 = (t2 >= -20) & (t2 <= 200)
    fig, ax = plt.subplots(3, 1, figsize=(6, 5.2), sharex=True)
    ax[0].plot(t1[k1], r1["v(x1.amp)"][k1] * 1e3)
    ax[0].set_ylabel("amp (mV)")
    ax[1].plot(t2[k2], r2["v(x1.din)"][k2] * 1e3, label="din")
    ax[1].plot(t2[k2], r2["v(vth)"][k2] * 1e3, "--", label="vth")
    ax[1].set_ylabel("din (mV)")
    ax[1].legend(loc="upper right", fontsize=8)
    ax[2].plot(t2[k2], r2["v(hit)"][k2])
    ax[2].set_ylabel("hit (V)")
    ax[2].set_xlabel("time from the hit (ns)")
    ax[0].set_title(f"1600 e, code 8, tt ({run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "plot_pulse.png", dpi=90)


def plot_noise(plt, spec, run, out):
    s = rawfile.read_plot(spec / "noise" / "slow_hot_code_0" / "noise_spec.raw")
    f = s.scale
    devs = [n for n in s.names if n.lower().startswith("onoise_") and n.lower() != "onoise_spectrum"]
    # a device's mechanisms are listed beside its sum: keep the sums
    stems = {n.lower()[len("onoise_"):] for n in devs}
    sums = [n for n in devs if not any(n.lower()[len("onoise_"):][:i] in stems
                                       for i in range(len(n)) if n.lower()[len("onoise_"):][i:i + 1] == "_")]
    power = {n: np.trapezoid(np.abs(s[n]) ** 2, f) for n in sums}
    top = sorted(power, key=power.get, reverse=True)[:5]
    fig, ax = plt.subplots(figsize=(6, 3.8))
    ax.loglog(f, np.abs(s["onoise_spectrum"]) * 1e9, "k", label="total at din")
    for n in top:
        ax.loglog(f, np.abs(s[n]) * 1e9, label=n[len("onoise_"):].replace("_x1_xcore_", " "), lw=0.9)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise density (nV/sqrt(Hz))")
    ax.set_xlim(1e3, 1e10)
    ax.set_title(f"noise at din, slow_hot, code 0 ({run})", fontsize=9)
    ax.legend(fontsize=6, loc="lower left")
    fig.tight_layout()
    fig.savefig(out / "plot_noise.png", dpi=90)


def plot_trim(plt, spec, run, out):
    typ = design.tot_typical_ns()
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for i, corner in enumerate(CORNERS):
        before, after = [], []
        for k in range(1, 21):
            fig_k = figures(spec / "trim" / f"{corner}_sample_{k}" / "command.log")
            if "tot_mid_ns" not in fig_k or "tot_ns" not in fig_k:
                raise SystemExit(f"plots: trim {corner} sample {k} printed no ToT")
            before.append(fig_k["tot_mid_ns"])
            after.append(fig_k["tot_ns"])
        ax.plot(np.full(20, i - 0.12), before, "o", color="tab:red", ms=3,
                label="before trim (code 8)" if i == 0 else None)
        ax.plot(np.full(20, i + 0.12), after, "o", color="tab:blue", ms=3,
                label="after trim" if i == 0 else None)
    ax.axhspan(typ * 0.9, typ * 1.1, color="0.9", label="search window")
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.set_ylabel("ToT at 1600 e (ns)")
    ax.set_title(f"ToT before and after trim, 20 samples a corner ({run})", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "plot_trim.png", dpi=90)


def plot_tot_q(plt, spec, run, out):
    fig_m = figures(spec / "model" / "tt" / "command.log")
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for code, color in zip(CODES, ["tab:red", "tab:green", "tab:blue"]):
        tr = [fig_m.get(f"tot_tran_ns_q{q}_c{code}") for q in CHARGES]
        va = [fig_m.get(f"tot_model_ns_q{q}_c{code}") for q in CHARGES]
        if None in tr or None in va:
            raise SystemExit(f"plots: model/tt printed no ToT at code {code}")
        ax.plot(CHARGES, tr, "o-", color=color, label=f"code {code}, transistors")
        ax.plot(CHARGES, va, "x--", color=color, label=f"code {code}, model")
    ax.set_xscale("log")
    ax.set_xlabel("charge (e)")
    ax.set_ylabel("ToT (ns)")
    ax.set_title(f"ToT against charge, tt ({run})", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "plot_tot_q.png", dpi=90)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder = Path(argv[2]) if len(argv) == 3 else ROOT / "build" / "signoff" / "arutrim_csa"
    spec = folder / "spec"
    out = ROOT / "doc"
    for plot in (plot_pulse, plot_noise, plot_trim, plot_tot_q):
        plot(plt, spec, argv[1], out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
