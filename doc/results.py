"""Writes the README's results table from one whole signoff run.

    python3 doc/results.py RUN_NAME [FOLDER]   (after `signoff run signoff/arutrim_csa.toml`;
                                               FOLDER is its --out, default build/signoff/arutrim_csa)

For each row it reads the figure that each run of the row's bench printed (the post's or command's
log under build/signoff/arutrim_csa/spec/BENCH/RUN/), takes the worst against the row's limit and
counts the runs that printed none, and takes the verdict from report.json. It replaces the part of
README.md and of doc/datasheet.md between the markers 'results:begin' and 'results:end'; RUN_NAME
says which run it was.
"""
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "arutrim_csa"
TARGETS = [ROOT / "README.md", ROOT / "doc" / "datasheet.md"]

LABELS = {
    "jitter": "estimated jitter at 1600 e (an estimate), code 8",
    "jitter_codes": "estimated jitter at 1600 e (an estimate), codes 0 and 15 (R18)",
    "enc": "ENC from .noise, code 8",
    "enc_codes": "ENC from .noise, codes 0 and 15 (R18)",
    "amplitude": "CSA output amplitude, 1600 e, 20 samples",
    "tot_trimmed": "ToT after trim, distance from 35 ns, 20 samples",
    "tot_trimmed_crossings": "ToT after trim, distance from 35 ns, at the crossings of transistors against passives",
    "trim_code_crossings": "searched code at the crossings (printed)",
    "tot_untrimmed": "ToT at code 8 before trim, distance from 35 ns (printed)",
    "trim_in_window": "the search's own in_window, 20 samples",
    "trim_code": "searched code at each nominal corner (R17)",
    "tot_temp": "ToT at code 8, tt, -20 / 27 / 60 C (R17)",
    "undershoot_codes": "undershoot, every code, both leakages, tt",
    "settle_codes": "return to 5%, every code, both leakages, tt",
    "undershoot_trimmed": "undershoot at the searched code",
    "settle_trimmed": "return to 5% at the searched code",
    "supply_current": "supply current, 1.2 V 27 C, tt, slow and fast",
    "supply_crossings": "supply current, 1.2 V 27 C, slow devices against fast passives, and fast resistors",
    "model_tot": "model ToT against the transistors",
    "amp3200_ratio": "3200 e / 1600 e amplitude (R1)",
    "hit_single": "hit pulses per 1600 e hit (case 3)",
    "noisy_hit_single": "hit pulses per hit, 20 noisy hits (case 3)",
    "noisy_hit_missed": "noisy hits without a hit pulse (case 3)",
    "noisy_hit_false": "hit pulses from noise alone (case 3)",
    "din_rise": "rise at din (R7 budget)",
    "noise_op": "operating point against the supply ramp (case 4)",
    "servo_crossover": "servo crossover, codes 0 and 15 (R13)",
    "servo_margin": "servo phase margin, codes 0 and 15 (R13)",
    "startup": "start-up after the supply ramp (R10, R16)",
    "baseline_2us": "baseline error 2 us after 1600 e (R16)",
    "recovery_8000e": "recovery after 8000 e (R16, R23)",
    "mirror_dc": "mirror DC current, codes 0 and 15 (R2, R15)",
    "trim_range_low": "ToT(0) / ToT(8) from transients, -20 / 27 / 60 C (R5, R24)",
    "trim_range_high": "ToT(15) / ToT(8) from transients (printed)",
    "trim_lsb": "ToT step of one LSB from transients (R5, R24)",
    "logic_cases": "search logic bench failures (R6)",
    "logic_noise64": "searches off by more than an LSB, 5 ns rms, 64 a decision (case 1)",
    "model_tot_range": "model ToT, worst of 1000-8000 e at codes 0, 8, 15 (case 2)",
    "flow_setup": "the search's routed setup slack with a 5 % derate, slow Liberty corner",
    "flow_hold": "the search's routed hold slack with a 5 % derate, fast Liberty corner",
    "flow_drc": "the search's routed layout, the kit's DRC deck",
    "flow_route_drc": "the search's router DRC",
    "flow_antenna": "the search's antenna violations",
    "flow_lvs": "the search's routed layout, the kit's LVS",
    "flow_area": "the search's die area (printed)",
}


def rows():
    """The specification's rows and the project's own, and the names of both files' corners."""
    config = tomllib.loads((ROOT / "signoff" / "arutrim_csa.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "arutrim_csa.limits.toml").read_text())
    corners = [c["name"] for c in limits.get("corner", []) + config.get("corner", [])]
    return limits.get("spec", []) + config.get("spec", []), corners


def belongs(spec, run, corners):
    """Whether a run folder (CORNER, CORNER_sample_N, CORNER_code_0_ileak_0, CORNER_temp_-20, ...) is
    one the row judges; corner names may hold underscores (slow_hot), so the longest that fits wins."""
    fits = [c for c in corners if run == c or run.startswith(c + "_")]
    if not fits:
        return False
    corner = max(fits, key=len)
    rest = run[len(corner):]
    if corner not in spec.get("corners", corners):
        return False
    if "_sample_" in rest:
        return "samples" in spec
    if "at" in spec:
        return all(f"_{k}_" in rest + "_" for k in spec["at"])
    return rest == ""


def printed(spec, bench, name, corners):
    """Every value of `name` printed by the runs of `bench` that the row judges, and how many runs."""
    folder = RUN / "spec" / bench
    values, runs = [], 0
    if not folder.is_dir():
        return values, runs
    for run in sorted(p for p in folder.iterdir() if p.is_dir()):
        if bench not in ("logic", "flow") and not belongs(spec, run.name, corners):
            continue
        runs += 1
        for log in ("post.log", "command.log"):
            path = run / log
            if path.is_file():
                found = re.findall(rf"^{re.escape(name)} = ([-+.\deE]+)\s*$", path.read_text(), re.M)
                if found:
                    values.append((float(found[-1]), run.name))
                    break
    return values, runs


def pending_keys():
    """The rows of signoff/pending (their keys)."""
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def main(argv):
    global RUN
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    if len(argv) == 3:
        RUN = Path(argv[2]).resolve()
    report = json.loads((RUN / "report.json").read_text())
    items = {i["name"]: i for i in report["checks"]["spec"]["items"]}
    table = ["| row | limit | worst (or range) | where | runs with a figure | verdict |", "|---|---|---|---|---|---|"]
    specs, corners = rows()
    pending = pending_keys()
    for spec in specs:
        name = spec["name"]
        if name not in LABELS:
            continue
        bench, figure = spec["figure"].split(".", 1)
        values, runs = printed(spec, bench, figure, corners)
        limit = " and ".join(f"{k} {spec[k]:g}" for k in ("min", "max") if k in spec) or "printed"
        unit = spec.get("unit", "")
        if values and "min" in spec and "max" in spec:
            lo, hi = min(values, key=lambda v: v[0]), max(values, key=lambda v: v[0])
            worst_text = f"{lo[0]:.4g} to {hi[0]:.4g} {unit}".strip()
            where = f"{lo[1]}, {hi[1]}"
        elif values:
            pick = min if "min" in spec and "max" not in spec else max
            worst, where = pick(values, key=lambda v: v[0])
            worst_text = f"{worst:.4g} {unit}".strip()
        else:
            worst_text, where = "none", ""
        status = items[name]["status"] if name in items else ("stretch" if spec.get("stretch") else "not run")
        if status != "pass" and f"arutrim_csa:spec:{name}" in pending:
            status += ", pending"
        table.append(f"| {LABELS[name]} | {limit} {unit} | {worst_text} | {where} | "
                     f"{len(values)} of {runs} | {status} |")
    body = "\n".join([f"Run: {argv[1]}. Generated by doc/results.py from that run's logs and report.json;",
                      "'error' is a row with a run that printed no figure; 'pending' marks a row on signoff/pending.", "", *table])
    begin, end = "<!-- results:begin -->", "<!-- results:end -->"
    written = 0
    for target in TARGETS:
        if not target.is_file():
            continue
        text = target.read_text()
        if begin not in text or end not in text:
            print(f"{target.name} lacks the results markers", file=sys.stderr)
            return 1
        head, rest = text.split(begin, 1)
        _, tail = rest.split(end, 1)
        target.write_text(head + begin + "\n" + body + "\n" + end + tail)
        written += 1
    if not written:
        print("no README.md or doc/datasheet.md to write", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
