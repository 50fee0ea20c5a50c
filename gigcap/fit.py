import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import stats

from gigcap import corners, ngspice, sizing

ROOT = Path(__file__).resolve().parent.parent
CORNER_FILE = "cornerCAP.lib"
SECTION = "cap_typ_mismatch"
SIDES_UM = (5.0, 7.0, 10.0, 14.0, 20.0)
SEEDS = 200
FREQUENCY = 1e6
AMPLITUDE = 1.0
CONFIDENCE = 0.95
MIN_SIZES = 2
MIN_SAMPLES = 2
ITERATIONS = 100

DECK = """* cap_cmim instances, each driven by its own {amplitude:g} V source at {frequency:g} Hz
{instances}
.control
ac lin 1 {frequency:g} {frequency:g}
{lets}
print {names}
.endc
"""


class FitError(ValueError):
    pass


# kit model files

def model_folder():
    if "PDK_ROOT" not in os.environ:
        raise FitError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / corners.KIT / "libs.tech" / "ngspice" / "models"


def block(text, start, end, where):
    """Lines between a line matching start and the next matching end, both case-insensitive."""
    lines = text.splitlines()
    opening = [index for index, line in enumerate(lines) if re.match(start, line.strip(), re.I)]
    if len(opening) != 1:
        raise FitError(f"{where}: {len(opening)} lines match {start!r}, expected exactly 1")
    for index in range(opening[0] + 1, len(lines)):
        if re.match(end, lines[index].strip(), re.I):
            return lines[opening[0] + 1:index]
    raise FitError(f"{where}: no line matching {end!r} closes {start!r}")


def section_models(corner_file, section=SECTION):
    """The model file that a section of cornerCAP.lib includes."""
    path = Path(corner_file)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FitError(f"{path}: no such model file") from None
    lines = block(text, rf"\.lib\s+{re.escape(section)}$", rf"\.endl\b", path)
    included = [line.split(None, 1)[1].strip().strip("'\"") for line in lines
                if re.match(r"\.include\s+\S", line.strip(), re.I)]
    if len(included) != 1:
        raise FitError(f"{path}: section {section} includes {len(included)} files, expected exactly 1")
    return path.parent / included[0]


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
AGAUSS = re.compile(rf"\.paramcap_carea_mm='agauss\({NUMBER},{NUMBER},\(mm_ok!=1\?0:1\)\)'$", re.I)
SCALE = re.compile(rf"scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*{NUMBER}\)\)'", re.I)


def kit_coefficient(path):
    """A_C of cap_cmim in % um, from the agauss draw of its subcircuit and the scaling of that draw by
    1/sqrt(l w factor). The subcircuit must hold exactly one such draw, nominal 1, and every capacitor in it
    must carry the same scale expression."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FitError(f"{path}: no such model file") from None
    lines = [re.sub(r"\s+", "", line) for line in block(text, r"\.subckt\s+cap_cmim\b", r"\.ends\b", path)]
    draws = [AGAUSS.match(line) for line in lines if line.lower().startswith(".paramcap_carea_mm=")]
    if len(draws) != 1 or draws[0] is None:
        raise FitError(f"{path}: cap_cmim has no single line .param cap_carea_mm='agauss(1, sigma, "
                       "(mm_ok != 1 ? 0 : 1))'")
    nominal, sigma = float(draws[0][1]), float(draws[0][2])
    if nominal != 1 or not sigma > 0:
        raise FitError(f"{path}: cap_carea_mm is agauss({nominal:g}, {sigma:g}, ...), expected nominal 1 and a "
                       "positive sigma")
    capacitors = [line for line in lines if line[:1].lower() == "c"]
    factors = {float(match[1]) for line in capacitors if (match := SCALE.search(line))}
    if not capacitors or len(factors) != 1 or any(not SCALE.search(line) for line in capacitors):
        raise FitError(f"{path}: the capacitors of cap_cmim do not all carry "
                       "scale='(1+(cap_carea_mm-1)/sqrt(l*w*factor))' with one factor")
    factor = factors.pop()
    if not factor > 0:
        raise FitError(f"{path}: scale factor {factor:g} is not positive")
    # l and w are in metres, so sqrt(l w factor) is the side of a square in units of 1/sqrt(factor) m
    return 100 * sigma * 1e6 / math.sqrt(factor)


# statistics

def size_statistics(samples, confidence=CONFIDENCE):
    """Mean, relative sigma in % (n - 1) and its chi-square interval, of one size's capacitances. The interval
    takes the sample mean as exact, which is 1/sqrt(n) of the sigma itself."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < MIN_SAMPLES:
        raise FitError(f"{values.size} samples of one size, at least {MIN_SAMPLES} needed")
    if not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise FitError("a capacitance is not a positive finite number")
    n = values.size
    if np.ptp(values) == 0:
        raise FitError(f"all {n} capacitances are equal")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1)) / mean * 100
    upper, lower = stats.chi2.ppf([0.5 + confidence / 2, 0.5 - confidence / 2], n - 1)
    return {"n": n, "mean": mean, "sigma_pct": sigma,
            "ci_pct": [sigma * math.sqrt((n - 1) / upper), sigma * math.sqrt((n - 1) / lower)]}


def checked(areas, counts, sigmas):
    areas, counts, sigmas = (np.asarray(values, dtype=float) for values in (areas, counts, sigmas))
    if not areas.ndim == 1 or not areas.shape == counts.shape == sigmas.shape:
        raise FitError("areas, counts and sigmas must be one-dimensional and of one length")
    if areas.size < MIN_SIZES:
        raise FitError(f"{areas.size} sizes, at least {MIN_SIZES} needed")
    if not np.all(np.isfinite(areas)) or not np.all(areas > 0):
        raise FitError("an area is not a positive finite number")
    if np.unique(areas).size != areas.size:
        raise FitError("two sizes have the same area")
    if not np.all(counts >= MIN_SAMPLES) or not np.all(counts == np.round(counts)):
        raise FitError(f"a size has fewer than {MIN_SAMPLES} samples or a count that is not whole")
    if not np.all(np.isfinite(sigmas)) or not np.all(sigmas > 0):
        raise FitError("a sigma is not a positive finite number")
    return areas, counts, sigmas


def pooled_fit(areas, counts, sigmas, confidence=CONFIDENCE):
    """A_C of sigma = A_C / sqrt(W L) and its chi-square interval. Each size weighs by its degrees of freedom,
    which is the maximum-likelihood estimate for normal draws, and the weighted sum of the s^2 W L / A_C^2 is
    chi-square with the total degrees of freedom."""
    areas, counts, sigmas = checked(areas, counts, sigmas)
    freedom = counts - 1
    total = freedom.sum()
    squared = float(np.sum(freedom * sigmas**2 * areas) / total)
    upper, lower = stats.chi2.ppf([0.5 + confidence / 2, 0.5 - confidence / 2], total)
    return math.sqrt(squared), [math.sqrt(squared * total / upper), math.sqrt(squared * total / lower)]


def two_term_fit(areas, counts, sigmas, confidence=CONFIDENCE):
    """sigma^2 = A_C^2 / (W L) + B^2 by weighted least squares on s^2, weights (n - 1) / (2 sigma^4) of the
    fitted sigma, iterated. That is the maximum-likelihood point of the chi-square of each s^2, and the
    intervals are normal ones from its Fisher information. B^2 is kept when its interval excludes zero."""
    areas, counts, sigmas = checked(areas, counts, sigmas)
    freedom = counts - 1
    variances = sigmas**2
    design = np.column_stack([1 / areas, np.ones_like(areas)])
    model = pooled_fit(areas, counts, sigmas, confidence)[0] ** 2 / areas
    for _ in range(ITERATIONS):
        information = design.T @ ((freedom / (2 * model**2))[:, None] * design)
        estimate = np.linalg.solve(information, design.T @ (freedom / (2 * model**2) * variances))
        fitted = design @ estimate
        if not np.all(fitted > 0):
            raise FitError(f"the two-term fit gives B^2 = {estimate[1]:.3g} %^2, a variance below zero at "
                           f"{areas[np.argmin(fitted)]:g} um2")
        done = np.allclose(fitted, model, rtol=1e-12, atol=0)
        model = fitted
        if done:
            break
    else:
        raise FitError(f"the two-term fit did not settle in {ITERATIONS} iterations")
    information = design.T @ ((freedom / (2 * model**2))[:, None] * design)
    spread = np.sqrt(np.diag(np.linalg.inv(information)))
    z = stats.norm.ppf(0.5 + confidence / 2)
    a2, b2 = (float(value) for value in estimate)
    a2_ci = [float(a2 - z * spread[0]), float(a2 + z * spread[0])]
    b2_ci = [float(b2 - z * spread[1]), float(b2 + z * spread[1])]
    root = lambda value: math.sqrt(max(value, 0.0))
    return {"a_c_pct_um": root(a2), "a_c_ci_pct_um": [root(value) for value in a2_ci],
            "b2_pct2": b2, "b2_ci_pct2": b2_ci, "b_pct": root(b2), "kept": bool(b2_ci[0] > 0)}


def nominal_ff(side):
    return sizing.cmim_value(side, side)


def analyse(sides, capacitances, kit_a_c, confidence=CONFIDENCE):
    """Per-size figures and both fits from a runs x sizes array of capacitances (fF). ngspice multiplies the
    whole capacitance of cmim_core by scale, perimeter part included, so the hand sigma is kit A_C / sqrt(W L)."""
    sides = np.asarray(sides, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if capacitances.ndim != 2 or capacitances.shape[1] != sides.size:
        raise FitError(f"capacitances have shape {capacitances.shape}, expected runs x {sides.size} sizes")
    if not np.all(np.isfinite(sides)) or not np.all(sides > 0):
        raise FitError(f"a side of {sides} um is not a positive finite number")
    sizes = []
    for index, side in enumerate(sides):
        figures = size_statistics(capacitances[:, index], confidence)
        sizes.append({"w_um": float(side), "l_um": float(side), "n": figures["n"], "mean_ff": figures["mean"],
                      "nominal_ff": sizing.cmim_value(side, side), "sigma_pct": figures["sigma_pct"], "ci_pct": figures["ci_pct"],
                      "hand_sigma_pct": kit_a_c / float(side)})
    areas = sides**2
    counts = [size["n"] for size in sizes]
    sigmas = [size["sigma_pct"] for size in sizes]
    a_c, a_c_ci = pooled_fit(areas, counts, sigmas, confidence)
    both = two_term_fit(areas, counts, sigmas, confidence)
    chosen = both if both["kept"] else {"a_c_pct_um": a_c, "a_c_ci_pct_um": a_c_ci}
    return {"sizes": sizes, "confidence": confidence,
            "a_c_pct_um": chosen["a_c_pct_um"], "a_c_ci_pct_um": chosen["a_c_ci_pct_um"],
            "one_term": {"estimator": "pooled over sizes, weights n - 1, chi-square interval",
                         "a_c_pct_um": a_c, "a_c_ci_pct_um": a_c_ci},
            "area_independent": {"estimator": "weighted least squares on s^2 iterated to maximum likelihood, "
                                              "normal intervals; kept when the B^2 interval excludes zero",
                                 **both},
            "kit_a_c_pct_um": kit_a_c, "ratio": chosen["a_c_pct_um"] / kit_a_c,
            "ratio_ci": [value / kit_a_c for value in chosen["a_c_ci_pct_um"]]}


# ngspice runs

def deck(sides):
    instances, lets, names = [], [], []
    for index, side in enumerate(sides):
        instances += [f"v{index} a{index} 0 dc 0 ac {AMPLITUDE:g}",
                      f"xc{index} a{index} 0 cap_cmim w={side:g}u l={side:g}u"]
        lets.append(f"let c_ff_{index} = mag(i(v{index}))/(2*pi*{FREQUENCY:g}*{AMPLITUDE:g})*1e15")
        names.append(f"c_ff_{index}")
    return DECK.format(amplitude=AMPLITUDE, frequency=FREQUENCY, instances="\n".join(instances), lets="\n".join(lets),
                       names=" ".join(names))


def run_seed(seed, sides, folder, libraries):
    try:
        values = ngspice.run(deck(sides), corners.named("tt"), Path(folder) / f"seed_{seed:03d}",
                             seed=seed, libraries=libraries)
        found = ngspice.need(values, *(f"c_ff_{index}" for index in range(len(sides))))
    except ngspice.SimulationError as error:
        raise ngspice.SimulationError(f"seed {seed}: {error}") from None
    if not all(math.isfinite(value) and value > 0 for value in found):
        raise FitError(f"seed {seed}: a capacitance is not a positive finite number ({found})")
    return found


def simulate(sides, seeds, folder, workers, section=SECTION):
    """Capacitances in fF, runs x sizes, one ngspice run a seed with one cap_cmim of every size."""
    libraries = [f".lib {model_folder() / CORNER_FILE} {section}"]
    with ThreadPoolExecutor(workers) as pool:
        return np.array(list(pool.map(lambda seed: run_seed(seed, sides, folder, libraries), seeds)))


# outputs

def plot(report, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    x = np.array([1 / math.sqrt(size["w_um"] * size["l_um"]) for size in report["sizes"]])
    sigma = np.array([size["sigma_pct"] for size in report["sizes"]])
    low, high = np.array([size["ci_pct"] for size in report["sizes"]]).T
    line = np.linspace(0, 1.1 * x.max(), 100)
    both = report["area_independent"]
    figure, axes = plt.subplots(figsize=(6, 4.5))
    axes.errorbar(x, sigma, yerr=[sigma - low, high - sigma], fmt="o", capsize=3,
                  label=f"ngspice, {report['sizes'][0]['n']} seeds, {report['confidence']:.0%} interval")
    axes.plot(line, report["one_term"]["a_c_pct_um"] * line,
              label=f"fit A_C = {report['one_term']['a_c_pct_um']:.3f} % um")
    axes.plot(line, np.sqrt(both["a_c_pct_um"]**2 * line**2 + max(both["b2_pct2"], 0.0)), ":",
              label=f"with area-independent term, {'kept' if both['kept'] else 'not kept'}")
    axes.plot(line, report["kit_a_c_pct_um"] * line, "--", label=f"kit {report['kit_a_c_pct_um']:g} % um")
    axes.set_xlabel("1 / sqrt(W L) (1/um)")
    axes.set_ylabel("sigma(dC / C) (%)")
    axes.set_title(f"cap_cmim mismatch, {report['model']['section']}")
    axes.set_xlim(0, line[-1])
    axes.set_ylim(0, None)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is below 1")
    return value


def seed_count(text):
    value = int(text)
    if value < MIN_SAMPLES:
        raise argparse.ArgumentTypeError(f"{value} seeds, at least {MIN_SAMPLES} needed")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="cap_cmim mismatch coefficient from an ngspice Monte Carlo")
    parser.add_argument("--out", default=str(ROOT / "build" / "fit"))
    parser.add_argument("--workers", type=positive, default=2)
    parser.add_argument("--seeds", type=seed_count, default=SEEDS)
    args = parser.parse_args(argv)
    out = Path(args.out)
    seeds = list(range(1, args.seeds + 1))

    try:
        corner_file = model_folder() / CORNER_FILE
        kit_a_c = kit_coefficient(section_models(corner_file))
        capacitances = simulate(SIDES_UM, seeds, out / "cmim", args.workers)
        report = analyse(SIDES_UM, capacitances, kit_a_c)
    except (FitError, ngspice.SimulationError, corners.CornerError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1

    report["model"] = {"file": str(corner_file), "section": SECTION, "corner": "tt",
                       "temp_c": corners.named("tt").temp, "frequency_hz": FREQUENCY}
    report["seeds"] = {"first": seeds[0], "last": seeds[-1], "count": len(seeds)}
    out.mkdir(parents=True, exist_ok=True)
    (out / "cmim.json").write_text(json.dumps(report, indent=2) + "\n")
    plot(report, out / "cmim.png")

    for size in report["sizes"]:
        low, high = size["ci_pct"]
        print(f"cap_cmim {size['w_um']:g} x {size['l_um']:g} um: n {size['n']}, mean {size['mean_ff']:.3f} fF "
              f"(nominal {size['nominal_ff']:.3f}), sigma {size['sigma_pct']:.4f} % ({low:.4f} to {high:.4f}), "
              f"hand {size['hand_sigma_pct']:.4f} %")
    both = report["area_independent"]
    print(f"A_C {report['a_c_pct_um']:.4f} % um ({report['a_c_ci_pct_um'][0]:.4f} to "
          f"{report['a_c_ci_pct_um'][1]:.4f}), kit {kit_a_c:.4g} % um, ratio {report['ratio']:.4f}")
    print(f"area-independent term {'kept' if both['kept'] else 'not kept'}: B^2 {both['b2_pct2']:.3g} %^2 "
          f"({both['b2_ci_pct2'][0]:.3g} to {both['b2_ci_pct2'][1]:.3g}), A_C with it {both['a_c_pct_um']:.4f} % um "
          f"({both['a_c_ci_pct_um'][0]:.4f} to {both['a_c_ci_pct_um'][1]:.4f})")
    print(f"wrote {out / 'cmim.json'} and {out / 'cmim.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
