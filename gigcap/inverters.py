"""Large-signal models of the comparator's three inverters from the gm/ID tables, for the search of make size.

Every device carries the current of its table at its gate voltage, corrected for its drain voltage by the
table's Early voltage and, below the kit model's saturation voltage, by the square law's triode. The enable
switches in series with the inverters, the auto-zero switches' resistance and everything of the layout are left
out."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from gigcap import gmid

P_TO_N = 2.0
# devices that the search does not size, drawn as in gigcap/firstcut.py: (width um, length um)
AZ1 = (1.0, 0.45)
CLAMP = (0.3, 0.45)
AZ2 = (3.0, 0.45)
INV3 = ((0.5, 0.45), (2.0, 0.45))
CC_SIDE_UM = 10.0
# the decision bench steps the plates of the array by these residues (LSB): the preceding trial for the
# high time, then the small overdrive until the latching edge
DOWN = (-32.0, 0.5)
CARRY = (256.5, -255.5, 0.45)
HIGH_SHARE = 0.55
RAMP_S = 5e-9


NAMES = ("id_per_w", "gm_id", "early", "cgg_per_w", "cgdol_per_w", "vdss")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Curve:
    """One device at one corner and length, over the vgs axis of its table: current per width (A/um), gm/ID
    (1/V), Early voltage (V), intrinsic gate capacitance per width in saturation (F/um), the gate-drain overlap
    per width (F/um) and the model's saturation voltage (V)."""
    vgs: np.ndarray
    id_per_w: np.ndarray
    gm_id: np.ndarray
    early: np.ndarray
    cgg_per_w: np.ndarray
    cgdol_per_w: np.ndarray
    vdss: np.ndarray

    def __post_init__(self):
        steps = np.diff(self.vgs)
        if not np.allclose(steps, steps[0], rtol=1e-6):
            raise ModelError("the vgs axis of a table is not evenly stepped")
        object.__setattr__(self, "_rows", np.column_stack([getattr(self, name) for name in NAMES]))
        object.__setattr__(self, "_step", float(steps[0]))

    def at(self, name, vgs):
        return self.point(vgs)[NAMES.index(name)]

    def point(self, vgs):
        """Every figure at vgs, in the order of NAMES, linear between the rows of the table; vgs is clipped to
        the table."""
        position = (min(max(vgs, self.vgs[0]), self.vgs[-1]) - self.vgs[0]) / self._step
        low = min(int(position), len(self.vgs) - 2)
        fraction = position - low
        rows = self._rows
        return rows[low] + fraction * (rows[low + 1] - rows[low])


def curve(tables, device, corner_name, length):
    """A Curve between tabulated lengths, every figure linear in log L and log of its value, as gmid.lookup."""
    try:
        table = tables[device, corner_name]
    except KeyError:
        raise ModelError(f"no {device} table at corner {corner_name!r}") from None
    lengths = sorted(table.lengths)
    if not lengths[0] - 1e-9 <= length <= lengths[-1] + 1e-9:
        raise ModelError(f"L {length:g} um is outside the table, {lengths[0]:g} to {lengths[-1]:g} um")

    def columns(tabulated):
        block = table.columns[tabulated]
        gm_id = block["gm_id_per_v"]
        return block["vgs_v"], {"id_per_w": block["id_per_w_a_um"], "gm_id": gm_id,
                                "early": block["gm_gds"] / gm_id,
                                "cgg_per_w": block["cgg_f"] / gmid.WIDTH,
                                "cgdol_per_w": block["cgdol_f"] / gmid.WIDTH, "vdss": block["vdss_v"]}

    high = min(int(np.searchsorted(lengths, length - 1e-9)), len(lengths) - 1)
    if math.isclose(lengths[high], length, rel_tol=1e-9) or high == 0:
        vgs, figures = columns(lengths[high])
        return Curve(vgs, **figures)
    short, long = lengths[high - 1], lengths[high]
    vgs, first = columns(short)
    vgs_long, second = columns(long)
    if len(vgs) != len(vgs_long) or not np.allclose(vgs, vgs_long, atol=1e-9):
        raise ModelError(f"{device} at {corner_name}: the vgs axes of L {short:g} and {long:g} um differ")
    fraction = math.log(length / short) / math.log(long / short)
    return Curve(vgs, **{name: np.exp(np.log(first[name]) + fraction * (np.log(second[name]) - np.log(first[name])))
                         for name in first})


def at_point(row, width, vds):
    """Drain current (A) and the channel's share of the gate-drain capacitance (F) of a device of width (um), from
    its figures at its gate voltage (Curve.point) and its drain voltage vds (V), of the sense that turns it on.

    Above the kit model's saturation voltage the current grows with the table's Early voltage, and below it
    follows the square law's triode. The channel's share of the gate-drain capacitance is Meyer's: half the
    channel at zero vds, none from the saturation voltage up, the channel being 1.5 times the table's gate
    capacitance in saturation, where the gate holds two thirds of it."""
    id_per_w, _, early, cgg_per_w, _, saturation = row
    vds = max(vds, 0.0)
    saturated = width * id_per_w * (1 + (vds - gmid.VDS) / early)
    if vds >= saturation:
        return saturated, 0.0
    channel = 1.5 * width * cgg_per_w
    return (saturated * (1 - (1 - vds / saturation) ** 2),
            2 / 3 * channel * (1 - (saturation / (2 * saturation - vds)) ** 2))


def drain_current(device, width, vgs, vds):
    """Drain current (A) of a device of width (um) at vgs and vds (V), both of the sense that turns it on."""
    return at_point(device.point(vgs), width, vds)[0]


def triode_gate_drain(device, width, vgs, vds):
    """Channel share of the gate-drain capacitance (F) of a device in triode, none in saturation."""
    return at_point(device.point(vgs), width, vds)[1]


@dataclass(frozen=True)
class Inverter:
    nmos: Curve
    pmos: Curve
    wn: float
    wp: float
    vdd: float

    def current(self, gate, out):
        """Current into the output node (A): the pmos pulls up, the nmos down."""
        return (drain_current(self.pmos, self.wp, self.vdd - gate, self.vdd - out)
                - drain_current(self.nmos, self.wn, gate, out))

    def trip(self, out=None):
        """Gate voltage at which both devices carry the same current, with the output at out or, when out is
        None, tied to the gate."""
        low, high = 0.0, self.vdd
        for _ in range(60):
            middle = (low + high) / 2
            if self.current(middle, middle if out is None else out) > 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def gate(self, vgs):
        """Gate capacitance to the sources in saturation (F), overlaps to the drain left out."""
        return (self.wn * self.nmos.at("cgg_per_w", vgs) + self.wp * self.pmos.at("cgg_per_w", self.vdd - vgs))

    def overlap(self, vgs):
        return self.wn * self.nmos.at("cgdol_per_w", vgs) + self.wp * self.pmos.at("cgdol_per_w", self.vdd - vgs)

    def channel(self, gate, out):
        """Channel share of the gate-drain capacitance of the devices in triode (F)."""
        return self.state(gate, out)[1]

    def state(self, gate, out):
        """Current into the output (A), the channel's gate-drain capacitance in triode (F) and the overlaps (F),
        with each device's table read once."""
        n, p = self.nmos.point(gate), self.pmos.point(self.vdd - gate)
        current_n, channel_n = at_point(n, self.wn, out)
        current_p, channel_p = at_point(p, self.wp, self.vdd - out)
        return current_p - current_n, channel_n + channel_p, self.wn * n[4] + self.wp * p[4]


def inverter(tables, corner_name, wn, length, vdd, p_to_n=P_TO_N):
    return Inverter(curve(tables, gmid.DEVICES["nmos"], corner_name, length),
                    curve(tables, gmid.DEVICES["pmos"], corner_name, length), wn, p_to_n * wn, vdd)


@dataclass(frozen=True)
class Comparator:
    """The chain at one corner: its inverters, their trip points (V) and the fixed capacitances (F) of its nodes
    to ground, besides the gate-drain capacitances that move with the voltages."""
    first: Inverter
    second: Inverter
    third: Inverter
    trip1: float
    trip2: float
    trip3: float
    coupling: float
    c_in: float
    c_out1: float
    c_in2: float
    c_out2: float

    @property
    def current(self):
        """Supply current of INV1 and INV2 at their auto-zero points (A)."""
        return drain_current(self.first.nmos, self.first.wn, self.trip1, self.trip1) \
            + drain_current(self.second.nmos, self.second.wn, self.trip2, self.trip2)


def comparator(tables, corner_name, inv1, inv2, vdda, vddd, drain_f_per_um, coupling):
    """The three inverters of the chain and the capacitances of its nodes. drain_f_per_um gives the drain
    capacitance per width of each kind with the gate held, overlap included; coupling is the capacitance of cc."""
    (wn1, l1), (wn2, l2) = inv1, inv2
    first = inverter(tables, corner_name, wn1, l1, vdda)
    second = inverter(tables, corner_name, wn2, l2, vdda)
    (wn3, l3), (wp3, _) = INV3
    third = Inverter(curve(tables, gmid.DEVICES["nmos"], corner_name, l3),
                     curve(tables, gmid.DEVICES["pmos"], corner_name, l3), wn3, wp3, vddd)
    trip1, trip2 = first.trip(), second.trip()
    trip3 = third.trip(out=vddd / 2)
    n, p = drain_f_per_um["nmos"], drain_f_per_um["pmos"]
    # the junctions of each stage's output, the overlaps being counted between gate and drain
    out1 = n * first.wn + p * first.wp - first.overlap(trip1)
    out2 = n * second.wn + p * second.wp - second.overlap(trip2)
    return Comparator(first, second, third, trip1, trip2, trip3, coupling,
                      c_in=first.gate(trip1) + p * AZ1[0],
                      c_out1=out1 + p * AZ1[0] + n * CLAMP[0],
                      c_in2=second.gate(trip2) + p * AZ2[0] + n * CLAMP[0],
                      c_out2=out2 + p * AZ2[0] + n * CLAMP[0] + third.gate(vddd / 2) + third.overlap(vddd / 2))


def capacitances(chain, array, state, first=None, second=None):
    """Capacitance matrix of IN, out1, in2 and out2 (F), with the array from IN to the plates. The overlaps couple
    each gate to its drain. The channel's share in triode loads the drain alone: Meyer's capacitances do not
    conserve charge, and coupled to IN they would leave a false residue there after a swing. Both devices are
    saturated at the auto-zero point and again once a decision nears the trip point, so the charge that the
    channel moves on and off the gate in between returns to it by then. first and second are the inverters'
    states when the caller has them."""
    node_in, out1, in2, out2 = state
    _, channel1, overlap1 = first or chain.first.state(node_in, out1)
    _, channel2, overlap2 = second or chain.second.state(in2, out2)
    matrix = np.diag([array + chain.c_in, chain.c_out1 + channel1, chain.c_in2, chain.c_out2 + channel2])
    for (a, b), value in (((0, 1), overlap1), ((1, 2), chain.coupling), ((2, 3), overlap2)):
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value
    return matrix


def decide(chain, steps, durations, array, lsb, limit, ramp=RAMP_S):
    """Time (s) from the last plate step to the decision, out2 crossing INV3's trip point, for plate levels (LSB)
    from the balanced auto-zero point, each but the last held for its duration (s). Each step is a ramp of
    ramp (s), as in the bench. array is the capacitance from IN to the plates. None when no decision comes
    within limit."""

    def rates(slope):
        def derivative(_, state):
            first = chain.first.state(state[0], state[1])
            second = chain.second.state(state[2], state[3])
            return np.linalg.solve(capacitances(chain, array, state, first, second),
                                   [array * slope, first[0], 0.0, second[0]])
        return derivative

    def run(state, slope, span, events=None):
        solution = solve_ivp(rates(slope), (0.0, span), state, method="LSODA", rtol=1e-5, atol=1e-7,
                             max_step=span / 50, events=events)
        if not solution.success:
            raise ModelError(f"decision model did not integrate ({solution.message})")
        return solution

    state = np.array([chain.trip1, chain.trip1, chain.trip2, chain.trip2])
    level = 0.0
    for step, duration in zip(steps[:-1], durations):
        state = run(state, (step - level) * lsb / ramp, ramp).y[:, -1]
        state = run(state, 0.0, duration - ramp).y[:, -1]
        level = step
    state = run(state, (steps[-1] - level) * lsb / ramp, ramp).y[:, -1]

    def crossing(_, state):
        return state[3] - chain.trip3
    crossing.terminal = True
    # a step up turns out1 and in2 down and out2 up
    crossing.direction = 1 if steps[-1] > 0 else -1
    if (state[3] - chain.trip3) * crossing.direction > 0:
        return ramp
    times = run(state, 0.0, limit - ramp, events=crossing).t_events[0]
    return ramp + float(times[0]) if len(times) else None


def settle(chain, capacitance, duration):
    """Distance of IN from INV1's trip point (V) after the auto-zero of duration (s), starting from VDDA, with the
    array and INV1's gate on IN."""
    vdd = chain.first.vdd
    total = capacitance + chain.c_in + chain.c_out1 + chain.coupling * chain.c_in2 / (chain.coupling + chain.c_in2)

    def rates(_, state):
        return [chain.first.current(state[0], state[0]) / total]

    solution = solve_ivp(rates, (0.0, duration), [vdd], method="LSODA", rtol=1e-9, atol=1e-10)
    if not solution.success:
        raise ModelError(f"auto-zero model did not integrate ({solution.message})")
    return float(solution.y[0, -1] - chain.trip1)


# drain capacitance of the sg13_hv devices, with the kit's default junction areas

DRAIN_DECK = """* drain capacitance of sg13_hv devices, 10 um wide, in saturation with the gate held
vdn dn 0 dc 1.65 ac 1
vgn gn 0 1.45
xn dn gn 0 0 sg13_hv_nmos w=10u l=1u ng=1
vdp dp 0 dc -1.65 ac 1
vgp gp 0 -1.45
xp dp gp 0 0 sg13_hv_pmos w=10u l=1u ng=1
.control
ac lin 1 1meg 1meg
let cn_f_per_um = abs(imag(i(vdn)))/(2*pi*1e6)/10
let cp_f_per_um = abs(imag(i(vdp)))/(2*pi*1e6)/10
print cn_f_per_um
print cp_f_per_um
.endc
"""


def drain_capacitance(corner, folder):
    from gigcap import ngspice
    values = ngspice.run(DRAIN_DECK, corner, folder / f"drain_{corner.name}")
    n, p = ngspice.need(values, "cn_f_per_um", "cp_f_per_um")
    for name, value in (("nmos", n), ("pmos", p)):
        if not 0 < value < 1e-13:
            raise ModelError(f"{corner.name}: {name} drain capacitance {value:g} F/um")
    return {"nmos": n, "pmos": p}
