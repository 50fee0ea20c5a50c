from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gigcap import ngspice

# A full-scale input gives code 1023, so every plate carries the most charge into the held MSB node at track start
# and every plate falls at the end of the conversion.
VIN_V = 3.298
PEAK_ABOVE_VDDA_V = 0.2
LSB_DIP_V = 0.2
SETTLED_LSB = 0.1
# the hold opens at the falling edge of the track cycle, after the shortest high time of CLK
HIGH_SHARE = 0.45
TURN_ON_NS = (10.0, 20.0, 50.0, 100.0, 150.0, 200.0, 300.0, 400.0)

GATES = {"b9": "p9", "b8": "p8", "b7": "p7", "b6": "p6", "b5": "p5", "b4": "p4", "b3": "p3", "b2": "p2", "b1": "p1",
         "b0": "p0", "termination": "pt"}

DECK = """* track start and conversion end of the array through its input gates
* Each plate reaches src through a transmission gate of the sizing, turned on by a linear gate ramp of t_on. At
* track start src is VIN and the MSB node is held at VDDA. For the end of the conversion both node switches are
* closed and src is brought to VDDA; then these gates open and a second set of the same size, standing in for the
* plate drivers, pulls every plate to VSS with the same turn-on ramp. Before track each plate is held at VSS by an
* ideal switch, which opens 2 ns before the gates turn on.
.param vin={vin} t_on={t_on}n tclk={tclk}
.param t_lsb={{0.5*tclk}} t_track={{tclk}} t_hold={{tclk+{high}*tclk}}
.param t_reset={{t_hold+0.1*tclk}} t_up={{t_hold+0.2*tclk}} t_fall={{t_hold+1.2*tclk}} t_stop={{t_fall+tclk}}
.csparam t_track={{t_track}} t_hold={{t_hold}} t_fall={{t_fall}} t_stop={{t_stop}} step_v={{vdd/1024}} vin={{vin}}

xcdac msb lsb p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt msbinitn lsbinit vdda vss cdac
vdda vdda 0 {{vdd}}
vss vss 0 0
vmsbinitn msbinitn 0 0
vlsbinit lsbinit 0 pwl(0 {{vdd}} {{t_lsb}} {{vdd}} {{t_lsb+5n}} 0 {{t_reset}} 0 {{t_reset+5n}} {{vdd}})
vsrc src 0 pwl(0 {{vin}} {{t_up}} {{vin}} {{t_up+0.5*tclk}} {{vdd}})
vg g 0 pwl(0 0 {{t_track}} 0 {{t_track+t_on}} {{vdd}} {{t_fall-3n}} {{vdd}} {{t_fall-2n}} 0)
vgb gb 0 pwl(0 {{vdd}} {{t_track}} {{vdd}} {{t_track+t_on}} 0 {{t_fall-3n}} 0 {{t_fall-2n}} {{vdd}})
vdown down 0 pwl(0 0 {{t_fall}} 0 {{t_fall+t_on}} {{vdd}})
vdownb downb 0 pwl(0 {{vdd}} {{t_fall}} {{vdd}} {{t_fall+t_on}} 0)
vclear clear 0 pwl(0 1 {{t_track-2n}} 1 {{t_track-1n}} 0)
.model clearswitch sw vt=0.5 vh=0 ron=10 roff=1e15
{gates}
.options reltol=1e-4 method=gear
.control
tran 1n $&t_stop 0 2n
meas tran msb_peak_v max v(msb) from=$&t_track to=$&t_hold
meas tran lsb_min_v min v(lsb) from=$&t_fall to=$&t_stop
meas tran msb_min_v min v(msb) from=$&t_fall to=$&t_stop
{errors}
print plate_error_lsb
.endc
"""


class TrackError(RuntimeError):
    pass


def deck(gates, vin, t_on_ns, clock_hz, high=HIGH_SHARE):
    lines, errors = [], []
    for name, plate in GATES.items():
        size = gates[name]
        width, length, fingers = size["w"], size["l"], int(size["ng"])
        lines += [f"xn{name} {plate} g src vss sg13_hv_nmos w={width:g}u l={length:g}u ng={fingers}",
                  f"xp{name} {plate} gb src vdda sg13_hv_pmos w={width:g}u l={length:g}u ng={fingers}",
                  f"xdn{name} {plate} down vss vss sg13_hv_nmos w={width:g}u l={length:g}u ng={fingers}",
                  f"xdp{name} {plate} downb vss vdda sg13_hv_pmos w={width:g}u l={length:g}u ng={fingers}",
                  f"sclear{name} {plate} 0 clear 0 clearswitch"]
        errors.append(f"meas tran error_{name} find v({plate}) at=$&t_hold")
        errors.append(f"let error_{name}_lsb = abs(error_{name} - vin)/step_v")
    worst = [f"let plate_error_lsb = error_{list(GATES)[0]}_lsb"]
    for name in list(GATES)[1:]:
        worst.append(f"if error_{name}_lsb > plate_error_lsb\n  let plate_error_lsb = error_{name}_lsb\nend")
    return DECK.format(vin=vin, t_on=f"{t_on_ns:g}", tclk=1 / clock_hz, high=high, gates="\n".join(lines),
                       errors="\n".join(errors + worst))


def estimate(resistance, hold_w, gates, vin=VIN_V):
    """First estimate of the rise of the held MSB node above VDDA at track start (V): VIN R_hold / (R_hold +
    R_gates), with every input gate in parallel, whatever the plates' rise time."""
    hold = resistance["pmos_ohm_10um"] * 10.0 / hold_w
    parallel = resistance["tg_ohm_10um"] * 10.0 / sum(gates[name]["w"] for name in GATES)
    return vin * hold / (hold + parallel)


def run(corner, netlist, folder, gates, t_on_ns, clock_hz, vin=VIN_V):
    values = ngspice.run(deck(gates, vin, t_on_ns, clock_hz), corner, Path(folder) / f"track_{t_on_ns:g}_{corner.name}",
                         [netlist])
    names = ("msb_peak_v", "lsb_min_v", "msb_min_v", "plate_error_lsb")
    return dict(zip(names, ngspice.need(values, *names)))


def misses(results, vdda):
    """Misses of the track start (MSB peak and plate settling) and of the conversion end (LSB dip) at every corner,
    as text, and the corner of the highest MSB peak. A figure that is not a number is a miss."""
    track, end, worst = [], [], None
    for name, figures in results.items():
        peak = figures["msb_peak_v"]
        if not peak <= vdda + PEAK_ABOVE_VDDA_V:
            track.append(f"{name}: MSB node peaks at {peak:.3f} V, above VDDA + {PEAK_ABOVE_VDDA_V:g} V")
        if not figures["plate_error_lsb"] <= SETTLED_LSB:
            track.append(f"{name}: plates {figures['plate_error_lsb']:.3g} LSB from VIN when the hold opens")
        if not figures["lsb_min_v"] >= -LSB_DIP_V:
            end.append(f"{name}: LSB node falls to {figures['lsb_min_v']:.3f} V at the end, below -{LSB_DIP_V:g} V")
        if worst is None or not peak <= results[worst]["msb_peak_v"]:
            worst = name
    return track, end, worst


def corners_at(every, netlist, folder, gates, t_on, clock_hz, workers):
    with ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(lambda corner: run(corner, netlist, folder, gates, t_on, clock_hz), every))
    return {corner.name: figures for corner, figures in zip(every, done)}


def choose(every, array, count, folder, gates, clock_hz, workers, steps=TURN_ON_NS):
    """The fastest gate turn-on of steps that holds the track start at every corner, then the first of count
    arrays (the LSB reset from small to large) that holds the end of the conversion with it. array(index) writes
    the netlist of one array and gives its path. Returns the turn-on, the index of the array, its results and
    every step tried."""
    tried = {}
    first = array(0)
    for t_on in steps:
        results = corners_at(every, first, Path(folder) / "turn_on", gates, t_on, clock_hz, workers)
        track, end, worst = misses(results, every[0].vdda)
        tried[f"{t_on:g} ns"] = {"misses": track + end, "highest_peak": worst}
        if not track:
            break
    else:
        raise TrackError("no gate turn-on holds the MSB node and the plates at track start at every corner:\n  "
                         + "\n  ".join(f"{step}: {'; '.join(entry['misses'])}" for step, entry in tried.items()))
    for index in range(count):
        if index:
            results = corners_at(every, array(index), Path(folder) / f"reset_{index}", gates, t_on, clock_hz,
                                 workers)
            track, end, worst = misses(results, every[0].vdda)
            tried[f"{t_on:g} ns, reset {index}"] = {"misses": track + end, "highest_peak": worst}
        if not track and not end:
            return t_on, index, results, tried
    raise TrackError(f"no LSB reset holds the LSB node at the end of the conversion with a {t_on:g} ns turn-on:\n  "
                     + "\n  ".join(f"{step}: {'; '.join(entry['misses'])}" for step, entry in tried.items()))
