import argparse
import csv
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize
from scipy.special import ndtr

from gigcap import corners, firstcut, ngspice, sizing
from gigcap.parasitics import ParasiticsError, extract

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "trnoise.sp"
WORK = ROOT / "build" / "studies" / "trnoise"

# With noise steps of 20 ns and 25 ns (trnoise, before the study wrote its own record) the run stopped at 100 ns
# with timestep too small, where a noise point fell on the start of EN's 5 ns edge, so the step is 17 ns.
STEP = 17e-9
HISTORY = 8
SPOTS = (1e3, 2e6)
STEPS_OF_SIGMA = (-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0)
RUNS = 48
SEED = 7100
SEARCH = (-0.25, 0.25)
SEARCH_STEPS = 10
TOLERANCE = (0.7, 1.4)
PARTS = {"all": "vn_in_uv", "white": "white_decision_uv"}
FIELDS = ("od_lsb", "od_uv", "runs", "out_low", "wrong")


class StudyError(RuntimeError):
    pass


def band_edges(clock_hz):
    """The band of the noise bench's decision part: the auto-zero's high-pass ten periods before bit 0, and the
    noise bandwidth of a half-period window."""
    return 1 / (2 * math.pi * 10 / clock_hz), clock_hz


def flicker_power(k, alpha, f_low, f_high):
    if abs(alpha - 1) < 1e-9:
        return k * math.log(f_high / f_low)
    return k * (f_high ** (1 - alpha) - f_low ** (1 - alpha)) / (1 - alpha)


def spectrum(white_nv, flicker_nv, decision_uv, f_low, f_high):
    """White density W (V^2/Hz) and K f^-alpha that give the noise bench's spot densities at 1 kHz and 2 MHz and
    its decision part over [f_low, f_high]."""
    low_spot, high_spot = SPOTS
    if not all(math.isfinite(value) and value > 0 for value in (white_nv, flicker_nv, decision_uv)):
        raise StudyError("the noise figures must be positive numbers")
    white2, flicker2, decision2 = (white_nv * 1e-9) ** 2, (flicker_nv * 1e-9) ** 2, (decision_uv * 1e-6) ** 2
    if not flicker2 > white2:
        raise StudyError(f"the 1 kHz density {flicker_nv:g} nV/sqrt(Hz) is not above the 2 MHz density {white_nv:g}")

    def parts(alpha):
        k = (flicker2 - white2) / (low_spot ** -alpha - high_spot ** -alpha)
        white = white2 - k * high_spot ** -alpha
        return white, k, white * (f_high - f_low) + flicker_power(k, alpha, f_low, f_high) - decision2

    try:
        alpha = brentq(lambda alpha: parts(alpha)[2], 0.5, 1.95, xtol=1e-6)
    except ValueError:
        raise StudyError(f"no 1/f slope between 0.5 and 1.95 gives {decision_uv:g} uV over the band with these "
                         "spot densities") from None
    white, k, _ = parts(alpha)
    if white <= 0:
        raise StudyError("the flicker part at 2 MHz exceeds the 2 MHz density")
    return white, k, alpha


def waveform(white, k, alpha, count, seed, step=STEP, history=HISTORY):
    """count samples, step apart, of one-sided density white + k f^-alpha. The 1/f part is white noise of variance
    q through (1 - z^-1)^(-alpha/2), of density 2 q step (2 sin(pi f step))^-alpha. It runs over history times the
    record, so that the record holds the slow part that a longer past leaves."""
    rng = np.random.default_rng(seed)
    flat = rng.normal(0.0, math.sqrt(white / (2 * step)), count)
    total = history * count
    q = k * (2 * math.pi * step) ** alpha / (2 * step)
    taps = np.ones(total)
    taps[1:] = np.cumprod((np.arange(total - 1) + alpha / 2) / np.arange(1, total))
    drive = rng.normal(0.0, math.sqrt(q), total)
    size = 1 << (2 * total - 1).bit_length()
    slow = np.fft.irfft(np.fft.rfft(taps, size) * np.fft.rfft(drive, size), size)[:total]
    return flat + slow[-count:]


def source(values, step=STEP):
    points = [f"{index * step:.6g} {value:.6e}" for index, value in enumerate(values)]
    lines = [" ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
    return "vnoise s1 s2 pwl(" + "\n+ ".join(lines) + ")\n"


def record_length(clock_hz, n_az):
    """Points of the noise record up to the latching edge of bit 0."""
    return int(math.ceil((2 + n_az + 10) / clock_hz / STEP)) + 2


def opening(clock_hz, n_az):
    """First point of the record after AZN has risen, which opens the shorts."""
    return int(math.ceil(((1.55 + n_az) / clock_hz + 5e-9) / STEP))


def from_opening(record, index):
    """The record with nothing before the shorts open, so that none of it is held on the array."""
    shaped = np.array(record, dtype=float)
    shaped[:index] = 0.0
    return shaped


def check_counts(table):
    """Rows of (od, runs, out_low) as floats and ints. Anything else fails."""
    rows = []
    for row in table:
        try:
            od, runs, low = float(row[0]), row[1], row[2]
        except (TypeError, ValueError, IndexError):
            raise StudyError(f"garbled count {row!r}") from None
        if not math.isfinite(od) or not all(isinstance(value, int) and not isinstance(value, bool)
                                            for value in (runs, low)):
            raise StudyError(f"garbled count {row!r}")
        if runs <= 0 or not 0 <= low <= runs:
            raise StudyError(f"count {low} of {runs} runs at {od:g} is impossible")
        rows.append((od, runs, low))
    if len({od for od, _, _ in rows}) != len(rows):
        raise StudyError("an overdrive is counted twice")
    return sorted(rows)


def fit(table):
    """Maximum-likelihood probit P(OUT low) = Phi((od - mu)/sigma) of rows (od, runs, out_low). Returns mu,
    sigma and the standard error of sigma. At least two overdrives must lie strictly between none and all low,
    because a set without them says nothing about sigma."""
    rows = check_counts(table)
    between = [od for od, runs, low in rows if 0 < low < runs]
    if len(between) < 2:
        raise StudyError(f"{len(between)} overdrives with mixed decisions, at least 2 are needed for a fit")
    od = np.array([row[0] for row in rows])
    runs = np.array([row[1] for row in rows], dtype=float)
    low = np.array([row[2] for row in rows], dtype=float)
    scale = float(np.ptp(od)) or 1.0

    def likelihood(mu, sigma):
        p = np.clip(ndtr((od - mu) / sigma), 1e-300, 1 - 1e-16)
        return -float(np.sum(low * np.log(p) + (runs - low) * np.log1p(-p)))

    start = (float(np.mean(between)) / scale, math.log(max(float(np.std(between)), 0.1 * scale) / scale))
    best = minimize(lambda point: likelihood(point[0] * scale, math.exp(point[1]) * scale), start,
                    method="Nelder-Mead", options={"xatol": 1e-9, "fatol": 1e-12, "maxiter": 4000})
    if not best.success:
        raise StudyError(f"the probit fit did not converge: {best.message}")
    mu, sigma = float(best.x[0] * scale), float(math.exp(best.x[1]) * scale)

    # standard error of sigma from the curvature of the likelihood, mu free
    step = 1e-3 * sigma
    at = lambda dmu, dsigma: likelihood(mu + dmu * step, sigma + dsigma * step)
    curvature = np.array([[at(1, 0) - 2 * at(0, 0) + at(-1, 0),
                           (at(1, 1) - at(1, -1) - at(-1, 1) + at(-1, -1)) / 4],
                          [0.0, at(0, 1) - 2 * at(0, 0) + at(0, -1)]]) / step ** 2
    curvature[1, 0] = curvature[0, 1]
    try:
        variance = np.linalg.inv(curvature)[1, 1]
    except np.linalg.LinAlgError:
        variance = math.inf
    error = math.sqrt(variance) if variance > 0 else math.inf
    return mu, sigma, error


def judge(sigma_uv, reference_uv, tolerance=TOLERANCE):
    """Ratio of the fitted sigma to the noise bench's figure, and the misses."""
    if not (math.isfinite(sigma_uv) and math.isfinite(reference_uv) and reference_uv > 0):
        return math.nan, [f"sigma {sigma_uv} against {reference_uv} uV cannot be compared"]
    ratio = sigma_uv / reference_uv
    low, high = tolerance
    if low <= ratio <= high:
        return ratio, []
    return ratio, [f"fitted sigma {sigma_uv:.2f} uV is {ratio:.3f} times the noise bench's {reference_uv:.2f} uV, "
                   f"outside {low:g} to {high:g}"]


def read_table(path):
    try:
        with Path(path).open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not set(FIELDS) <= set(reader.fieldnames):
                raise StudyError(f"{path}: no header with {', '.join(FIELDS)}")
            rows = list(reader)
    except OSError as error:
        raise StudyError(f"{path}: {error}") from None
    if not rows:
        raise StudyError(f"{path}: no counts")
    table = []
    for row in rows:
        try:
            table.append((float(row["od_uv"]), int(row["runs"]), int(row["out_low"])))
        except (TypeError, ValueError):
            raise StudyError(f"{path}: garbled row {row}") from None
    return table


def write_table(path, rows, lsb_uv):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for od_uv, runs, low in rows:
            wrong = low if od_uv < 0 else runs - low
            writer.writerow([f"{od_uv / lsb_uv:.6f}", f"{od_uv:.3f}", runs, low, wrong])


class Runner:
    def __init__(self, netlists, corner, folder, params, count):
        self.netlists, self.corner, self.folder, self.params, self.count = netlists, corner, folder, params, count
        self.body = ngspice.deck_body(DECK)

    def out_low(self, name, od_lsb, noise):
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "noise.sp").write_text(source(noise))
        values = ngspice.run(self.body, self.corner, place, [*self.netlists, place / "noise.sp"],
                             params={**self.params, "od": od_lsb})
        level, half = ngspice.need(values, "out_latch_v", "half_v")
        return level < half

    def threshold(self):
        """Overdrive in LSB at which the noise-free comparator turns, by bisection."""
        quiet = np.zeros(self.count)
        low, high = SEARCH
        if self.out_low("quiet_low", low, quiet) or not self.out_low("quiet_high", high, quiet):
            raise StudyError(f"the noise-free decision does not turn between {low:g} and {high:g} LSB")
        for step in range(SEARCH_STEPS):
            middle = (low + high) / 2
            if self.out_low(f"quiet_{step}", middle, quiet):
                high = middle
            else:
                low = middle
        return (low + high) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description="wrong decisions of the comparator against overdrive with "
                                                 "transient noise at tt, and the fitted noise against the noise bench")
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--sizing", default=str(ROOT / "design" / "sar10.sizing.json"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--runs", type=int, default=RUNS)
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the first run; run i takes seed + i")
    parser.add_argument("--part", choices=PARTS, default="all",
                        help="all: white and 1/f noise throughout, against vn_in_uv; white: white noise from the "
                             "opening of the shorts, against the white part of the decision band")
    parser.add_argument("--refit", action="store_true", help="fit the table of the last run again, simulating nothing")
    args = parser.parse_args(argv)
    work = Path(args.work)
    table_path, summary_path = work / "trnoise.csv", work / "summary.json"
    start = time.monotonic()
    try:
        if args.refit:
            summary = json.loads(summary_path.read_text())
            rows = read_table(table_path)
            figure = PARTS[summary.get("part", "all")]
            reference = summary[figure]
        else:
            held = json.loads(Path(args.sizing).read_text())
            clock_hz, n_az = held["clock_hz"], held["n_az"]
            params = sizing.bench_params(held)
            typical = corners.named("tt")
            netlists = [extract(work / "extracted", cell) for cell in ("comparator", "cdac")]
            figures = ngspice.need(firstcut.bench("noise", typical, netlists, work, params),
                                   "vn_in_uv", "vn_decision_uv", "sv_2meg_nv", "sv_1k_nv")
            total_uv, decision_uv, white_nv, flicker_nv = figures
            figure = PARTS[args.part]
            f_low, f_high = band_edges(clock_hz)
            white, k, alpha = spectrum(white_nv, flicker_nv, decision_uv, f_low, f_high)
            white_decision_uv = math.sqrt(white * (f_high - f_low)) * 1e6
            reference = total_uv if args.part == "all" else white_decision_uv
            count = record_length(clock_hz, n_az)
            runner = Runner(netlists, typical, work / "runs", params, count)
            lsb_uv = typical.vdda / 1024 * 1e6
            centre = runner.threshold()
            overdrives = [centre + steps * reference / lsb_uv for steps in STEPS_OF_SIGMA]
            jobs = [(index, repeat) for index in range(len(overdrives)) for repeat in range(args.runs)]

            def one(job):
                index, repeat = job
                seed = args.seed + index * args.runs + repeat
                if args.part == "white":
                    record = from_opening(waveform(white, 0.0, alpha, count, seed), opening(clock_hz, n_az))
                else:
                    record = waveform(white, k, alpha, count, seed)
                return runner.out_low(f"od{index}_run{repeat}", overdrives[index], record)

            with ThreadPoolExecutor(args.workers) as pool:
                decided = list(pool.map(one, jobs))
            rows = [(overdrives[index] * lsb_uv, args.runs,
                     sum(low for (which, _), low in zip(jobs, decided) if which == index))
                    for index in range(len(overdrives))]
            work.mkdir(parents=True, exist_ok=True)
            write_table(table_path, rows, lsb_uv)
            summary = {"generator": "written by gigcap/studies/trnoise.py (make trnoise), do not edit",
                       "part": args.part, "vn_in_uv": total_uv, "vn_decision_uv": decision_uv,
                       "white_decision_uv": white_decision_uv, "sv_2meg_nv": white_nv,
                       "sv_1k_nv": flicker_nv, "white_nv": math.sqrt(white) * 1e9,
                       "flicker_1k_nv": math.sqrt(k * 1e3 ** -alpha) * 1e9, "alpha": alpha,
                       "threshold_uv": centre * lsb_uv, "runs": len(jobs), "seed": args.seed,
                       "workers": args.workers, "seconds": round(time.monotonic() - start, 1)}
        mu, sigma, error = fit(rows)
    except (StudyError, ParasiticsError, ngspice.SimulationError, corners.CornerError, OSError, KeyError,
            json.JSONDecodeError) as error:
        print(f"trnoise: {error}", file=sys.stderr)
        return 1

    ratio, misses = judge(sigma, reference)
    summary.update({"mu_uv": mu, "sigma_uv": sigma, "sigma_error_uv": error, "ratio": ratio,
                    "tolerance": list(TOLERANCE), "misses": misses})
    summary_path.write_text(json.dumps(summary, indent=2) + "\n")
    for od_uv, runs, low in sorted(rows):
        print(f"{od_uv:9.2f} uV  {low:3d} of {runs} low")
    print(f"mu {mu:.2f} uV, sigma {sigma:.2f} +- {error:.2f} uV against {figure} {reference:.2f} uV: "
          f"ratio {ratio:.3f}; {summary.get('runs', '?')} runs in {summary.get('seconds', '?')} s")
    print("\n".join(misses) if misses else f"within {TOLERANCE[0]:g} to {TOLERANCE[1]:g}; table in {table_path}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
