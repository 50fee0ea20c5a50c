import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gigcap import corners, ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
C_ARRAY = 19e-12
C_SECOND = 0.25e-12
LSB_FRACTION = 0.5
LENGTHS = (1.0, 2.0, 4.0, 6.0, 8.0, 16.0)
WIDTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
TIE = 0.1
MAX_TRIALS = 40
# a narrower inv2 switch lets the inv2 loop overshoot at the cold corners: with inv2 0.5/6 and a 0.5 um switch the
# autozero bench on the schematic gave 1.9 % at ss_wcs_cold and 4.0 % at fs_bcs_cold, against 0.003 % at 3 um
SWITCH2_W = 3.0
P_TO_N = 2.0
SWEEP_DECK = """* diode-connected sg13_hv inverters
{instances}
.control
op
{prints}
.endc
"""


class SizingFailed(RuntimeError):
    pass


def candidates():
    return [(wn, length) for length in LENGTHS for wn in WIDTHS]


def sweep_deck(points):
    lines, prints = [], []
    for index, (wn, length) in enumerate(points):
        lines += [f"v{index} s{index} 0 {{vdd}}",
                  f"xp{index} g{index} g{index} s{index} s{index} sg13_hv_pmos w={P_TO_N * wn:g}u l={length:g}u ng=1",
                  f"xn{index} g{index} g{index} 0 0 sg13_hv_nmos w={wn:g}u l={length:g}u ng=1"]
        prints += [f"let trip_v_{index} = v(g{index})",
                   f"let itrip_ua_{index} = -i(v{index})*1e6",
                   f"let g_us_{index} = (@n.xn{index}.nsg13_hv_nmos[gm] + @n.xp{index}.nsg13_hv_pmos[gm]"
                   f" + @n.xn{index}.nsg13_hv_nmos[gds] + @n.xp{index}.nsg13_hv_pmos[gds])*1e6",
                   f"print trip_v_{index} itrip_ua_{index} g_us_{index}"]
    return SWEEP_DECK.format(instances="\n".join(lines), prints="\n".join(prints))


def sweep(corner, folder):
    points = candidates()
    values = ngspice.run(sweep_deck(points), corner, Path(folder) / f"sweep_{corner.name}")
    table = []
    for index, (wn, length) in enumerate(points):
        trip, current, g = ngspice.need(values, f"trip_v_{index}", f"itrip_ua_{index}", f"g_us_{index}")
        table.append({"wn": wn, "l": length, "trip_v": trip, "itrip_ua": current, "g_us": g})
    return table


def g_needed(t_az, c_load, time_constants):
    return time_constants * c_load / t_az


def banded(items, current, tiebreak):
    """Items by current, where currents within TIE of the least left count as equal and tiebreak orders them."""
    order = sorted(items, key=current)
    ranked = []
    while order:
        band = [item for item in order if current(item) <= current(order[0]) * (1 + TIE)]
        ranked += sorted(band, key=tiebreak)
        order = [item for item in order if item not in band]
    return ranked


def pick(tables, need_us, larger_first, typical="tt"):
    """Points whose conductance meets need_us at every corner, by typical trip current. Equal currents go by
    gate area: the larger first for inv1, whose flicker noise it lowers, the smaller first for inv2, whose
    gate loads the coupling capacitor."""
    names = list(tables)
    if not names:
        raise SizingFailed("no corners swept")
    row = tables[typical]
    good = [index for index in range(len(row)) if all(tables[name][index]["g_us"] >= need_us for name in names)]
    if not good:
        raise SizingFailed(f"no swept inverter reaches {need_us:.3g} uS at every corner")
    sign = -1 if larger_first else 1
    return banded(good, lambda index: row[index]["itrip_ua"], lambda index: (sign * row[index]["wn"] * row[index]["l"], index))


def devices(inv1, inv2):
    def mos(kind, w, l):
        return {"kind": kind, "w": round(w, 2), "l": round(l, 2), "ng": 1}

    def side(w, l):
        return max(0.5, round(4 * w * 0.45 / l, 1))

    wn1, l1 = inv1
    wn2, l2 = inv2
    return {
        "mp1": mos("pmos", P_TO_N * wn1, l1), "mn1": mos("nmos", wn1, l1),
        "mph1": mos("pmos", side(P_TO_N * wn1, l1), 0.45), "mnf1": mos("nmos", side(wn1, l1), 0.45),
        "mpz1": mos("pmos", 1.0, 0.45), "mnc1": mos("nmos", 0.3, 0.45),
        "mp2": mos("pmos", P_TO_N * wn2, l2), "mn2": mos("nmos", wn2, l2),
        "mph2": mos("pmos", side(P_TO_N * wn2, l2), 0.45), "mnf2": mos("nmos", side(wn2, l2), 0.45),
        "mpz2": mos("pmos", SWITCH2_W, 0.45), "mnc2": mos("nmos", 0.3, 0.45), "mni2": mos("nmos", 0.3, 0.45),
        "mp3": mos("pmos", 2.0, 0.45), "mn3": mos("nmos", 0.5, 0.45),
    }


def generate(sizing, folder):
    """The comparator and the capacitor array of a sizing, as netlists in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.json").write_text(json.dumps(sizing, indent=2))
    python = ROOT / ".venv-hdl21" / "bin" / "python"
    netlists = []
    for cell in ("comparator", "cdac"):
        done = subprocess.run([str(python), "-m", f"gigcap.generators.{cell}", "--sizing", str(folder / "sizing.json"),
                               "--out", str(folder / f"{cell}.spice")], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise SizingFailed(f"{cell} generator failed: {done.stderr.strip() or done.stdout.strip()}")
        netlists.append(folder / f"{cell}.spice")
    return netlists


MAY_FAIL = {"decision": ("fall_at", "rise_at", "carry_at")}
FIGURES = {"noise": ("vn_in_uv", "vn_decision_uv", "vn_held_uv", "vn_held2_uv", "sv_1k_nv", "sv_2meg_nv"),
           "autozero": ("az_residue_mv", "az2_residue_mv", "az_undershoot_mv", "az_overshoot_pct", "az2_overshoot_pct"),
           "decision": ("decide_down_ns", "decide_up_ns", "decide_carry_ns", "wrong_decisions", "band_lsb",
                        "band9_below_lsb", "band9_above_lsb")}


def bench(name, corner, netlists, folder, params=None):
    return ngspice.run(ngspice.deck_body(BENCHES / f"{name}.sp"), corner, folder / f"{name}_{corner.name}",
                       list(netlists), params=params, may_fail=MAY_FAIL.get(name, ()))


def check(results, targets):
    """Every miss of a first-cut target, as text. A figure that is not a number is a miss."""
    if "tt" not in results:
        raise SizingFailed("no results at tt")
    misses = []
    for name, figures in results.items():
        for figure in ("az_residue_mv", "az2_residue_mv"):
            if not abs(figures[figure]) <= targets["residue_mv"]:
                misses.append(f"{name}: {figure} {figures[figure]:.3g} mV")
        for figure in ("az_overshoot_pct", "az2_overshoot_pct"):
            if not figures[figure] <= targets["overshoot_pct"]:
                misses.append(f"{name}: {figure} {figures[figure]:.3g} %")
        if figures["wrong_decisions"] != 0:
            misses.append(f"{name}: {figures['wrong_decisions']:g} wrong decisions")
        for figure, target in (("decide_down_ns", "decide_ns"), ("decide_up_ns", "decide_ns"),
                               ("decide_carry_ns", "decide_carry_ns")):
            if not 0 < figures[figure] < targets[target]:
                misses.append(f"{name}: {figure} {figures[figure]:.4g} ns")
        if name == "tt" and not figures["vn_in_uv"] <= targets["noise_uv"]:
            misses.append(f"tt: noise {figures['vn_in_uv']:.4g} uV")
    return misses


def evaluate(sizing, every, folder, workers, benches=("noise", "autozero", "decision"), params=None):
    return run_benches(generate(sizing, folder), every, folder, workers, benches, params)


def run_benches(netlists, every, folder, workers, benches=("noise", "autozero", "decision"), params=None):
    """Figures of the comparator benches at every corner on the given netlists."""
    jobs = [(name, corner) for corner in every for name in benches]
    with ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(lambda job: bench(job[0], job[1], netlists, folder, params), jobs))
    results = {corner.name: {} for corner in every}
    for (name, corner), values in zip(jobs, done):
        results[corner.name].update(zip(FIGURES[name], ngspice.need(values, *FIGURES[name])))
    return results


def targets(clock_hz, vdda):
    """First-cut targets on the schematic. The extracted comparator must decide the 32 LSB cases within a
    quarter period and the 255 to 256 carry within the shortest low time less 100 ns, and the schematic gets
    75 % of each, because extraction slowed the decisions of the first layout by 29 %."""
    low_time = 0.45 / clock_hz
    return {"residue_mv": LSB_FRACTION * vdda / 1024 * 1e3, "overshoot_pct": 0.1,
            "decide_ns": 0.75 * 0.25e9 / clock_hz, "decide_carry_ns": 0.75 * (low_time - 100e-9) * 1e9,
            "noise_uv": 150.0}


def main(argv=None):
    parser = argparse.ArgumentParser(description="first-cut comparator sizes from sg13_hv operating-point sweeps")
    parser.add_argument("--out", default=str(ROOT / "design" / "sar10.sizing.json"))
    parser.add_argument("--work", default=str(ROOT / "build" / "firstcut"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    folder = Path(args.work)
    every = corners.load()
    clock_hz, n_az = 500e3, 2
    t_az = n_az / clock_hz
    goals = targets(clock_hz, every[0].vdda)

    # operating-point sweep
    with ThreadPoolExecutor(args.workers) as pool:
        tables = dict(zip([corner.name for corner in every], pool.map(lambda corner: sweep(corner, folder), every)))

    # six time constants only screen the sweep, the transients decide; inv2 follows out1 ten times faster
    need1 = g_needed(t_az, C_ARRAY, 6) * 1e6
    need2 = g_needed(t_az, C_SECOND, 120) * 1e6
    firsts, seconds = pick(tables, need1, True), pick(tables, need2, False)
    point = lambda index: (tables["tt"][index]["wn"], tables["tt"][index]["l"])

    # the benches load IN with the committed capacitor array
    committed = json.loads((ROOT / "design" / "sar10.sizing.json").read_text())

    def sizing_of(inv1, inv2):
        return {"generator": "written by gigcap/firstcut.py (make firstcut), do not edit", "kit": corners.KIT,
                "design": "sar10", "clock_hz": int(clock_hz), "n_az": n_az,
                "comparator": {"devices": devices(inv1, inv2), "capacitors": {"cc": {"w": 10.0, "l": 10.0}}},
                "cdac": committed["cdac"], "switches": committed["switches"]}

    # a failed simulation stops the search, so that the choice never depends on the machine
    def trial(inv1, inv2, benches):
        place = folder / f"inv1_{inv1[0]:g}_{inv1[1]:g}_inv2_{inv2[0]:g}_{inv2[1]:g}"
        return evaluate(sizing_of(inv1, inv2), every, place, args.workers, benches,
                        params={"tclk": 1 / clock_hz, "naz": n_az})

    # inv1 first, on its auto-zero residue alone, then inv2 on every target
    tried, chosen = [], None
    for first in firsts[:MAX_TRIALS]:
        inv1 = point(first)
        results = trial(inv1, point(seconds[0]), ("autozero",))
        misses = [f"{name}: az_residue_mv {figures['az_residue_mv']:.3g} mV" for name, figures in results.items()
                  if not abs(figures["az_residue_mv"]) <= goals["residue_mv"]]
        if misses:
            tried.append({"inv1": inv1, "misses": misses})
            continue
        for second in seconds[:MAX_TRIALS]:
            inv2 = point(second)
            results = trial(inv1, inv2, ("noise", "autozero", "decision"))
            misses = check(results, goals)
            tried.append({"inv1": inv1, "inv2": inv2, "misses": misses})
            if not misses:
                chosen = first, second
                break
        if chosen:
            break
    if not chosen:
        first_misses = "; ".join(f"{entry['inv1']}/{entry.get('inv2')}: {entry['misses'][0]}" for entry in tried[:5])
        raise SizingFailed(f"none of {len(tried)} candidates meets the first-cut targets ({first_misses} ...)")
    first, second = chosen
    sizing = sizing_of(point(first), point(second))

    sizing["predictions"] = {
        "targets": {key: round(value, 6) for key, value in goals.items()},
        "g_needed_us": {"inv1": round(need1, 2), "inv2": round(need2, 2)},
        "sweep": {name: {"inv1": {key: round(value, 4) for key, value in table[first].items()},
                         "inv2": {key: round(value, 4) for key, value in table[second].items()}}
                  for name, table in tables.items()},
        "schematic": {name: {key: round(value, 4) for key, value in figures.items()} for name, figures in results.items()},
        "candidates_rejected": [entry for entry in tried if entry["misses"]],
    }
    Path(args.out).write_text(json.dumps(sizing, indent=2) + "\n")
    print(f"wrote {args.out}: inv1 wn {inv1[0]:g} um l {inv1[1]:g} um, inv2 wn {inv2[0]:g} um l {inv2[1]:g} um")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SizingFailed, ngspice.SimulationError, corners.CornerError) as error:
        print(f"firstcut: {error}", file=sys.stderr)
        sys.exit(1)
