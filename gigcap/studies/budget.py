import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gigcap import equations, model

VDDA = 3.3
UNIT = 300e-15
PAR_MSB = 0.45e-12
PAR_LSB = 0.48e-12

MISMATCH = np.round(np.arange(11) * 0.001, 6)
NOISE = np.round(np.arange(21) * 50e-6, 9)
DRAWS = 100
SEEDS = 16
DROP_DB = 3.0

PAPER_MISMATCH = 0.005
PAPER_NOISE = 600e-6
FIGURE_SIZE = (6.4, 4.0)


class StudyError(RuntimeError):
    pass


def crossing(x, y, drop=DROP_DB):
    """First x at which y has fallen by drop from y[0], interpolated linearly between grid points."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2 or not np.all(np.isfinite(x) & np.isfinite(y)):
        raise StudyError("a curve needs two or more finite points with an x for every y")
    if np.any(np.diff(x) <= 0):
        raise StudyError("curve x must rise")
    target = y[0] - drop
    below = np.flatnonzero(y <= target)
    if len(below) == 0:
        raise StudyError(f"the curve never falls {drop:g} dB below {y[0]:.2f} dB up to {x[-1]:g}")
    index = below[0]
    return float(x[index - 1] + (x[index] - x[index - 1]) * (y[index - 1] - target) / (y[index - 1] - y[index]))


def spread(values):
    """Mean and 5th and 95th percentiles."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise StudyError("no finite values to spread")
    return float(values.mean()), float(np.percentile(values, 5)), float(np.percentile(values, 95))


def nominal_array():
    return equations.nominal(UNIT, PAR_MSB, PAR_LSB)


def drawn_array(sigma, draw):
    """Array whose 63 units (31 MSB, 31 LSB and the termination) each deviate by their own normal draw. The
    draws of one seed are the same at every sigma, so the curves are smooth in sigma. Bridge and parasitics
    stay nominal."""
    units = UNIT * (1.0 + sigma * np.random.default_rng(draw).standard_normal(2 * sum(equations.UNITS) + 1))
    msb, lsb = np.split(units[:-1], 2)
    edges = np.cumsum((0,) + equations.UNITS)

    def bits(side):
        return tuple(float(side[edges[k]:edges[k + 1]].sum()) for k in range(len(equations.UNITS)))

    return equations.Array(bits(msb), bits(lsb), float(units[-1]), nominal_array().bridge, PAR_MSB, PAR_LSB)


def mismatch_curve(sigmas=MISMATCH, draws=DRAWS):
    """(sigma, mean, 5th and 95th percentile of SNDR) over the draws at every sigma, without noise."""
    tone = model.tone(VDDA)
    rows = []
    for sigma in sigmas:
        weights = np.array([equations.weights(drawn_array(sigma, draw), VDDA) for draw in range(draws)])
        sndr = model.spectrum(model.convert(tone, weights[:, None, :])).sndr_db
        rows.append((float(sigma), *spread(sndr)))
    return rows


def noise_curve(node_sigmas=NOISE, seeds=SEEDS):
    """(node rms, input rms, SNDR) with comparator noise only on the nominal weights. SNDR comes from the
    noise and distortion power averaged over the seeds."""
    array = nominal_array()
    weights = equations.weights(array, VDDA)
    gain = abs(equations.attenuation(array))
    tone = model.tone(VDDA)
    rows = []
    for node in node_sigmas:
        ratios = [10 ** (-model.spectrum(model.convert(tone, weights, sigma_comparator=node / gain, seed=seed)).sndr_db / 10)
                  for seed in range(seeds)]
        rows.append((float(node), float(node / gain), float(-10 * np.log10(np.mean(ratios)))))
    return rows


# outputs

def write_csv(path, header, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def plot(path, x, curve, band, point, paper, xlabel, unit, paper_label, top=None):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    if band is not None:
        axes.fill_between(x, band[0], band[1], color="tab:blue", alpha=0.2, label="5th to 95th percentile")
    axes.plot(x, curve, color="tab:blue", marker=".", label="SNDR" if band is None else "mean SNDR")
    axes.axhline(curve[0] - DROP_DB, color="gray", linestyle=":", linewidth=1)
    if point is not None:
        axes.axvline(point, color="tab:red", linestyle="--", label=f"3 dB loss, {point:.3g} {unit}")
    axes.axvline(paper, color="black", linestyle="-.", label=paper_label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("SNDR (dB)")
    if top is not None:
        scale, label = top
        axes.secondary_xaxis("top", functions=(lambda value: value / scale, lambda value: value * scale)).set_xlabel(label)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left", fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR against unit mismatch and comparator noise")
    parser.add_argument("--out", default="build/studies")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seeds", type=int, default=SEEDS)
    args = parser.parse_args(argv)
    if args.draws < 1 or args.seeds < 1:
        print("budget: draws and seeds must be at least 1", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    summary = out / "summary.json"
    summary.unlink(missing_ok=True)

    mismatch = mismatch_curve(MISMATCH, args.draws)
    noise = noise_curve(NOISE, args.seeds)
    sigmas, means = [row[0] for row in mismatch], [row[1] for row in mismatch]
    nodes, sndr = [row[0] for row in noise], [row[2] for row in noise]
    points, failures = {}, []
    for name, x, y in (("mismatch", sigmas, means), ("noise", nodes, sndr)):
        try:
            points[name] = crossing(x, y)
        except StudyError as error:
            failures.append(f"budget: {name}: {error}")

    write_csv(out / "sndr_mismatch.csv", ["sigma_pct", "sndr_mean_db", "sndr_p5_db", "sndr_p95_db"],
              [(round(100 * sigma, 4), f"{mean:.4f}", f"{low:.4f}", f"{high:.4f}") for sigma, mean, low, high in mismatch])
    write_csv(out / "sndr_noise.csv", ["node_rms_uv", "input_rms_uv", "sndr_db"],
              [(round(1e6 * node, 3), f"{1e6 * referred:.3f}", f"{value:.4f}") for node, referred, value in noise])
    gain = abs(equations.attenuation(nominal_array()))
    mismatch_point = points.get("mismatch")
    plot(out / "sndr_mismatch.png", 100 * np.array(sigmas), np.array(means),
         (np.array([row[2] for row in mismatch]), np.array([row[3] for row in mismatch])),
         None if mismatch_point is None else 100 * mismatch_point, 100 * PAPER_MISMATCH,
         f"unit mismatch sigma (%), {args.draws} draws", "%", "paper, 0.5 %")

    # the paper's figure is input-referred, so it is drawn at its node equivalent under the top axis
    noise_point = points.get("noise")
    plot(out / "sndr_noise.png", 1e6 * np.array(nodes), np.array(sndr), None,
         None if noise_point is None else 1e6 * noise_point, 1e6 * PAPER_NOISE * gain,
         f"comparator noise at the MSB node (uV rms), {args.seeds} seeds", "uV", "paper, 600 uV at the input",
         top=(gain, f"referred to the input (uV rms), attenuation {gain:.3f}"))

    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1
    result = {"vdda_v": VDDA, "unit_f": UNIT, "par_msb_f": PAR_MSB, "par_lsb_f": PAR_LSB, "draws": args.draws,
              "seeds": args.seeds, "attenuation": -gain, "sndr_ideal_db": means[0], "sndr_noiseless_db": sndr[0],
              "mismatch_3db_pct": 100 * points["mismatch"], "noise_3db_node_uv": 1e6 * points["noise"],
              "noise_3db_input_uv": 1e6 * points["noise"] / gain}
    summary.write_text(json.dumps(result, indent=2) + "\n")
    print(f"mismatch at 3 dB loss: {result['mismatch_3db_pct']:.3f} % of a unit, from {means[0]:.2f} dB "
          f"(paper 0.5 %)")
    print(f"noise at 3 dB loss: {result['noise_3db_node_uv']:.0f} uV rms at the MSB node, "
          f"{result['noise_3db_input_uv']:.0f} uV at the input, from {sndr[0]:.2f} dB (paper 600 uV at the input)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
