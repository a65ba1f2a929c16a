#!/usr/bin/env python3
"""Steps the real-number model across the band at each corner, with parameters fitted by the model bench."""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
POINTS = 41
LO_AMPLITUDE = 0.2
RESULT = re.compile(r"model vtune (\S+) drift (\S+) imbalance (\S+) detector (\S+) "
                    r"amplitude_i (\S+) amplitude_q (\S+) lock_ns (\S+)")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")


class SweepError(Exception):
    pass


def run(command, **options):
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, **options)
    return result.returncode, result.stdout + result.stderr


def characterise(corner, work):
    """The model bench at 4 GHz fits the corner's parameters and prints the transistors' lock."""
    out = work / corner
    code, text = run(["signoff", "sim", "signoff/lewmark_quad.toml", "model", "--corner", corner,
                      "--at", "fin=4e9", "--samples", "0", "--out", str(out)])
    (work / f"{corner}.log").write_text(text)
    found = sorted(out.rglob("model_params.svh"))
    if code != 0 or not found:
        raise SweepError(f"{corner}: the model bench gave no parameters, see {work / (corner + '.log')}")
    figures = {}
    for line in text.splitlines():
        if line.startswith(f"model {corner}"):
            figures.update({name: float(value) for name, value in FIGURE.findall(line)})
    if "transistor_vtune_v" not in figures:
        raise SweepError(f"{corner}: the model bench printed no transistor Vtune")
    return found[0].parent, figures


def sweep(corner, folder, work):
    image = work / f"{corner}.vvp"
    code, text = run(["iverilog", "-g2012", "-s", "model_vtune_tb", "-I", str(folder), "-o", str(image),
                      "model/lmq_model.sv", "benches/model_vtune_tb.sv"])
    if code != 0:
        raise SweepError(f"{corner}: iverilog failed: {text.strip()[:300]}")
    rows = []
    for index in range(POINTS):
        frequency = 2e9 + index * 4e9 / (POINTS - 1)
        code, text = run(["vvp", "-n", str(image), f"+fin={frequency:.9g}", f"+amplitude={LO_AMPLITUDE}"])
        match = RESULT.search(text)
        if code != 0 or not match:
            rows.append({"corner": corner, "fin_ghz": frequency / 1e9, "status": "no result"})
            continue
        vtune, drift, imbalance, _, amplitude_i, amplitude_q, lock_ns = map(float, match.groups())
        settled = abs(drift) < 1e-3
        rows.append({"corner": corner, "fin_ghz": frequency / 1e9, "vtune_v": vtune,
                     "imbalance_db": imbalance, "swing_mvpp": 2e3 * min(amplitude_i, amplitude_q),
                     "lock_ns": lock_ns, "status": "locked" if settled else "still drifting"})
    return rows


def plot(rows, transistors, path_imbalance, path_vtune):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    for path, key, label in ((path_imbalance, "imbalance_db", "locked imbalance (dB)"),
                             (path_vtune, "vtune_v", "locked Vtune (V)")):
        figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
        for corner in CORNERS:
            points = [row for row in rows if row["corner"] == corner and key in row]
            axis.plot([row["fin_ghz"] for row in points], [row[key] for row in points], label=corner)
            if key == "vtune_v" and corner in transistors:
                axis.plot([4.0], [transistors[corner]], "o", color=axis.lines[-1].get_color())
        axis.set_xlabel("LO frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(path)
        plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/sweep")
    parser.add_argument("--plots", default="doc")
    arguments = parser.parse_args()
    work = ROOT / arguments.work
    work.mkdir(parents=True, exist_ok=True)

    def one(corner):
        folder, figures = characterise(corner, work)
        return figures["transistor_vtune_v"], sweep(corner, folder, work)

    rows, transistors, failures = [], {}, []
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        futures = {corner: pool.submit(one, corner) for corner in CORNERS}
    for corner in CORNERS:
        try:
            transistors[corner], corner_rows = futures[corner].result()
            rows += corner_rows
        except SweepError as error:
            failures.append(str(error))
            print(error, file=sys.stderr)

    names = ["corner", "fin_ghz", "vtune_v", "imbalance_db", "swing_mvpp", "lock_ns", "status"]
    with open(work / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)
    plot(rows, transistors, ROOT / arguments.plots / "sweep_imbalance.png", ROOT / arguments.plots / "sweep_vtune.png")

    missed = [row for row in rows if row["status"] != "locked" or abs(row.get("imbalance_db", 99)) > 0.5]
    print(f"sweep: {len(rows)} points at {len(CORNERS) - len(failures)} corners, {len(missed)} unlocked or over 0.5 dB")
    for row in missed:
        print(f"  {row['corner']} {row['fin_ghz']:.1f} GHz: {row['status']}, imbalance {row.get('imbalance_db', float('nan')):.3f} dB")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
