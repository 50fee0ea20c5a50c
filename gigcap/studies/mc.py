import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from gigcap import spectable

CONFIG = "signoff/sar10.toml"
SIZING = "design/sar10.sizing.json"
CORNER = "tt"
# greatest DNL and INL, least DNL and INL, least SNDR
WORST = (("dnl_max_mc", "greatest"), ("dnl_min_mc", "least"), ("inl_max_mc", "greatest"),
         ("inl_min_mc", "least"), ("sndr_mc", "least"))
WEIGHTS = tuple(f"w{bit}_lsb" for bit in range(9, -1, -1))
WEIGHT_LINE = re.compile(r"(w\d_lsb) = (\S+)")
PREDICTIONS = ("fail_per_sample", "fail_per_sample_at_ci_high", "fail_per_sample_with_kept")


class MonteCarloError(RuntimeError):
    pass


def mismatch_rows(rows):
    """The rows that signoff draws samples for, of the transfer bench."""
    found = [row for row in rows if row.samples and row.figure.startswith("transfer.")]
    if not found:
        raise MonteCarloError("the configuration has no mismatch rows of the transfer bench")
    return found


def sampled(values, rows, count, corner=CORNER):
    """{row name: [value of sample 1, ..., sample count]}; every sample of every row must be there once."""
    table = {row.name: {} for row in rows}
    for value in values:
        if value.row in table and value.sample is not None:
            where, index = value.sample
            if where != corner:
                raise MonteCarloError(f"{value.row}: a sample at {where}, not {corner}")
            table[value.row][index] = value.value
    for name, found in table.items():
        missing = sorted(set(range(1, count + 1)) - set(found))
        extra = sorted(set(found) - set(range(1, count + 1)))
        if missing:
            shown = ", ".join(map(str, missing[:5])) + (" ..." if len(missing) > 5 else "")
            raise MonteCarloError(f"{name}: {len(missing)} of {count} samples missing ({shown})")
        if extra:
            raise MonteCarloError(f"{name}: samples past {count} ({', '.join(map(str, extra[:5]))})")
    return {name: [found[index] for index in range(1, count + 1)] for name, found in table.items()}


def extreme(values, kind):
    """(value, sample) of the greatest or least value; samples count from 1."""
    pick = max if kind == "greatest" else min
    index = pick(range(len(values)), key=lambda position: values[position])
    return values[index], index + 1


def sample_weights(folder, count, corner=CORNER):
    """Bit weights w9 to w0 (LSB) of every sample, as the transfer bench prints them in its command log."""
    found = []
    for index in range(1, count + 1):
        log = Path(folder) / "spec" / "transfer" / f"{corner}_sample_{index}" / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise MonteCarloError(f"{log}: cannot read ({error.strerror})") from None
        printed = {}
        for line in text.splitlines():
            match = WEIGHT_LINE.fullmatch(line.strip())
            if match:
                try:
                    printed[match[1]] = float(match[2])
                except ValueError:
                    raise MonteCarloError(f"{log}: {line.strip()!r} is not a number") from None
        missing = [name for name in WEIGHTS if name not in printed or not math.isfinite(printed[name])]
        if missing:
            raise MonteCarloError(f"{log}: no finite {', '.join(missing)}")
        found.append([printed[name] for name in WEIGHTS])
    return np.array(found)


def mid_scale_dnl(weights):
    """DNL of code 511 (LSB of the average step) from weights w9 to w0 alone, without offset or bands. A
    transition level is the sum of the weights of the bits set in its code."""
    weights = np.asarray(weights, dtype=float)
    first, lower, upper, last = weights[..., -1], weights[..., 1:].sum(-1), weights[..., 0], weights.sum(-1)
    step = (last - first) / 1022
    return (upper - lower) / step - 1


def spread(values, confidence=0.95):
    """Standard deviation and its chi-square interval."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MonteCarloError("a spread needs two samples or more")
    degrees = values.size - 1
    sigma = float(values.std(ddof=1))
    tail = (1 - confidence) / 2
    return sigma, (sigma * math.sqrt(degrees / chi2.ppf(1 - tail, degrees)),
                   sigma * math.sqrt(degrees / chi2.ppf(tail, degrees)))


def any_fails(probability, count):
    return -math.expm1(count * math.log1p(-probability))


def predicted(sizing_path, count):
    """Chance that at least one of count samples leaves the DNL limit, from predictions.dnl of the sizing."""
    try:
        dnl = json.loads(Path(sizing_path).read_text())["predictions"]["dnl"]
        chances = {name: float(dnl[name]) for name in PREDICTIONS}
        kept = float(dnl["kept_lsb"])
        sigmas = {"mid_scale_sigma_lsb": float(dnl["mid_scale_sigma_lsb"]),
                  "mid_scale_sigma_at_ci_high_lsb": float(dnl["mid_scale_sigma_at_ci_high_lsb"])}
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MonteCarloError(f"{sizing_path}: no predictions.dnl failure chances ({error})") from None
    if not all(0 <= chance < 1 for chance in chances.values()):
        raise MonteCarloError(f"{sizing_path}: a failure chance outside [0, 1): {chances}")
    return {name.replace("fail_per_sample", "any_fails"): any_fails(chance, count)
            for name, chance in chances.items()} | chances | {"kept_lsb": kept} | sigmas


def summarise(table, rows):
    by_name = {row.name: row for row in rows}
    count = len(next(iter(table.values())))
    worst = {}
    for name, kind in WORST:
        if name not in table:
            raise MonteCarloError(f"no row {name}")
        value, sample = extreme(table[name], kind)
        worst[name] = {"kind": kind, "value": value, "sample": sample, "limit": by_name[name].limit,
                       "unit": by_name[name].unit}
    failing = {}
    for index in range(count):
        missed = [name for name in table if not by_name[name].holds(table[name][index])]
        if missed:
            failing[index + 1] = missed
    return {"samples": count, "passing": count - len(failing), "failing": failing, "worst": worst}


def mid_scale(weights):
    dnl = mid_scale_dnl(weights)
    sigma, interval = spread(dnl)
    return {"mean_lsb": float(dnl.mean()), "sigma_lsb": sigma, "sigma_interval_lsb": list(interval),
            "least_lsb": float(dnl.min()), "greatest_lsb": float(dnl.max())}


def lines(summary, chances):
    out = [f"samples: {summary['samples']}, passing every row: {summary['passing']}"]
    for name, found in summary["worst"].items():
        out.append(f"{name}: {found['kind']} {found['value']:.6g} {found['unit']} at sample {found['sample']} "
                   f"(limit {found['limit']})")
    for sample, missed in summary["failing"].items():
        out.append(f"sample {sample} fails {', '.join(missed)}")
    if "mid_scale" in summary:
        found = summary["mid_scale"]
        out.append(f"code 511 from the weights alone: mean {found['mean_lsb']:.4f} LSB, sigma {found['sigma_lsb']:.4f} "
                   f"LSB (95 % interval {found['sigma_interval_lsb'][0]:.4f} to {found['sigma_interval_lsb'][1]:.4f}), "
                   f"predicted sigma {chances['mid_scale_sigma_lsb']:.4f} LSB "
                   f"({chances['mid_scale_sigma_at_ci_high_lsb']:.4f} at the upper end of the fit's interval)")
    out.append(f"predicted chance that a sample leaves the DNL limit: {chances['fail_per_sample']:.3g} "
               f"({chances['fail_per_sample_at_ci_high']:.3g} at the upper end of the fit's interval, "
               f"{chances['fail_per_sample_with_kept']:.3g} with the kept {chances['kept_lsb']:g} LSB used up)")
    out.append(f"predicted chance that any of {summary['samples']} fails: {chances['any_fails']:.3g} "
               f"({chances['any_fails_at_ci_high']:.3g}, {chances['any_fails_with_kept']:.3g})")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="summary of the transfer bench over mismatch samples, from the "
                                                 "spec/values.csv that signoff sim leaves")
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("--out", required=True, help="summary JSON")
    args = parser.parse_args(argv)
    if args.samples < 1:
        print("mc: --samples must be at least 1", file=sys.stderr)
        return 1
    folder = Path(args.folder)
    summary_path = Path(args.out)
    summary_path.unlink(missing_ok=True)
    try:
        rows = mismatch_rows(spectable.read_rows(args.config))
        table = sampled(spectable.read_values(folder / "spec" / "values.csv"), rows, args.samples)
        summary = summarise(table, rows)
        summary["mid_scale"] = mid_scale(sample_weights(folder, args.samples))
        chances = predicted(args.sizing, args.samples)
    except (MonteCarloError, spectable.SpecTableError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(summary, chances)))
    summary_path.parent.mkdir(parents=True, exist_ok=True)
    summary_path.write_text(json.dumps(summary | {"predicted": chances}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
