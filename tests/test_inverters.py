import json
import math
from pathlib import Path

import numpy as np
import pytest

from gigcap import corners, firstcut, gmid, inverters, ngspice, sizing
from gigcap.inverters import ModelError

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "design" / "sar10.sizing.json"
LENGTHS = gmid.LENGTHS


@pytest.fixture(scope="module")
def typical():
    return corners.named("tt")


@pytest.fixture(scope="module")
def tables(tmp_path_factory, typical):
    folder = tmp_path_factory.mktemp("gmid")
    return {(table.device, table.corner): table
            for table in (gmid.sweep(kind, typical, folder / kind, LENGTHS) for kind in ("nmos", "pmos"))}


@pytest.fixture(scope="module")
def drains(tmp_path_factory, typical):
    return inverters.drain_capacitance(typical, tmp_path_factory.mktemp("drain"))


def first_cut(tables, typical, drains):
    coupling = sizing.cmim_value(10, 10) * 1e-15
    return inverters.comparator(tables, "tt", sizing.INV1, sizing.INV2, typical.vdda, typical.vddd, drains, coupling)


# curves and devices

def test_curve_at_a_tabulated_length_is_the_table(tables):
    table = tables["sg13_hv_nmos", "tt"]
    device = inverters.curve(tables, "sg13_hv_nmos", "tt", 8.0)
    row = int(round(1.45 / gmid.STEP))
    assert device.at("id_per_w", 1.45) == pytest.approx(table.columns[8.0]["id_per_w_a_um"][row], rel=1e-9, abs=0)
    assert device.at("vdss", 1.45) == pytest.approx(table.columns[8.0]["vdss_v"][row], rel=1e-9, abs=0)


def test_curve_between_lengths_lies_between_them(tables):
    short, long = (inverters.curve(tables, "sg13_hv_pmos", "tt", length) for length in (6.0, 8.0))
    middle = inverters.curve(tables, "sg13_hv_pmos", "tt", 7.0)
    low, high = sorted((short.at("id_per_w", 1.8), long.at("id_per_w", 1.8)))
    assert low < middle.at("id_per_w", 1.8) < high


@pytest.mark.parametrize("device, corner, length, message", [
    ("sg13_hv_nmos", "tt", 12.0, "outside the table"),
    ("sg13_hv_nmos", "tt", 0.3, "outside the table"),
    ("nokit_hv_nmos", "tt", 8.0, "no nokit_hv_nmos table"),
    ("sg13_hv_nmos", "nokit_corner", 8.0, "no sg13_hv_nmos table"),
])
def test_missing_curve_fails(tables, device, corner, length, message):
    with pytest.raises(ModelError, match=message):
        inverters.curve(tables, device, corner, length)


def test_uneven_vgs_axis_fails(tables):
    device = inverters.curve(tables, "sg13_hv_nmos", "tt", 8.0)
    axis = device.vgs.copy()
    axis[10] += 0.004
    with pytest.raises(ModelError, match="not evenly stepped"):
        inverters.Curve(axis, device.id_per_w, device.gm_id, device.early, device.cgg_per_w, device.cgdol_per_w,
                        device.vdss)


def test_drain_current_is_the_table_at_its_drain_voltage_and_continuous(tables):
    device = inverters.curve(tables, "sg13_hv_nmos", "tt", 8.0)
    width = 4.0
    assert inverters.drain_current(device, width, 1.45, gmid.VDS) == pytest.approx(
        width * device.at("id_per_w", 1.45), rel=1e-12, abs=0)
    saturation = device.at("vdss", 1.45)
    below = inverters.drain_current(device, width, 1.45, saturation - 1e-6)
    above = inverters.drain_current(device, width, 1.45, saturation + 1e-6)
    assert below == pytest.approx(above, rel=1e-4, abs=0)
    assert inverters.drain_current(device, width, 1.45, 0.0) == 0.0
    # at a quarter of the saturation voltage, 1 - 0.75^2 of the current that the Early line gives there
    quarter = saturation / 4
    early_line = width * device.at("id_per_w", 1.45) * (1 + (quarter - gmid.VDS) / device.at("early", 1.45))
    assert inverters.drain_current(device, width, 1.45, quarter) == pytest.approx((1 - 0.75 ** 2) * early_line,
                                                                                  rel=1e-9, abs=0)


def test_channel_gate_drain_hand_values(tables):
    device = inverters.curve(tables, "sg13_hv_pmos", "tt", 8.0)
    channel = 1.5 * 8.0 * device.at("cgg_per_w", 1.85)
    assert inverters.triode_gate_drain(device, 8.0, 1.85, 0.0) == pytest.approx(channel / 2, rel=1e-9, abs=0)
    assert inverters.triode_gate_drain(device, 8.0, 1.85, device.at("vdss", 1.85) + 0.01) == 0.0
    # at half the saturation voltage 2/3 (1 - (1/1.5)^2) of the channel, 10/27
    half = device.at("vdss", 1.85) / 2
    assert inverters.triode_gate_drain(device, 8.0, 1.85, half) == pytest.approx(10 / 27 * channel, rel=1e-9, abs=0)


def test_reversed_drain_is_taken_as_zero(tables):
    device = inverters.curve(tables, "sg13_hv_nmos", "tt", 8.0)
    assert inverters.drain_current(device, 4.0, 1.45, -0.1) == 0.0
    assert inverters.triode_gate_drain(device, 4.0, 1.45, -0.1) == inverters.triode_gate_drain(device, 4.0, 1.45, 0.0)


def test_state_reads_both_devices(tables, typical):
    stage = inverters.inverter(tables, "tt", 4.0, 8.0, typical.vdda)
    gate, out = 1.45, 0.1
    overlap = 4.0 * stage.nmos.at("cgdol_per_w", gate) + 8.0 * stage.pmos.at("cgdol_per_w", typical.vdda - gate)
    current, channel, overlaps = stage.state(gate, out)
    assert 8.0 * stage.pmos.at("cgdol_per_w", typical.vdda - gate) > 0.3 * overlap
    assert overlaps == pytest.approx(overlap, rel=1e-12, abs=0)
    assert current == pytest.approx(stage.current(gate, out), rel=1e-12, abs=0)
    # the nmos is in triode at 0.1 V, the pmos saturated
    assert channel > 0
    assert channel == pytest.approx(inverters.triode_gate_drain(stage.nmos, 4.0, gate, out), rel=1e-12, abs=0)


def test_trip_point_and_current_against_the_sweep(tmp_path, tables, typical):
    stage = inverters.inverter(tables, "tt", 4.0, 8.0, typical.vdda)
    trip = stage.trip()
    values = ngspice.run(firstcut.sweep_deck([(4.0, 8.0)]), typical, tmp_path / "sweep")
    assert trip == pytest.approx(values["trip_v_0"], abs=0.01)
    supply = inverters.drain_current(stage.nmos, stage.wn, trip, trip)
    assert supply * 1e6 == pytest.approx(values["itrip_ua_0"], rel=0.03, abs=0)


DRAIN_RAMP = """* drain capacitance from two opposite ramps, whose currents differ by 2 C dV/dt at each voltage
vgn gn 0 1.45
vdn dn 0 pwl(0 1.55 100n 1.55 1.1u 1.75)
xn dn gn 0 0 sg13_hv_nmos w=10u l=1u ng=1
vgm gm 0 1.45
vdm dm 0 pwl(0 1.75 100n 1.75 1.1u 1.55)
xm dm gm 0 0 sg13_hv_nmos w=10u l=1u ng=1
vgp gp 0 -1.45
vdp dp 0 pwl(0 -1.55 100n -1.55 1.1u -1.75)
xp dp gp 0 0 sg13_hv_pmos w=10u l=1u ng=1
vgq gq 0 -1.45
vdq dq 0 pwl(0 -1.75 100n -1.75 1.1u -1.55)
xq dq gq 0 0 sg13_hv_pmos w=10u l=1u ng=1
.control
tran 1n 1.1u
meas tran i_up find i(vdn) at=600n
meas tran i_down find i(vdm) at=600n
meas tran ip_up find i(vdp) at=600n
meas tran ip_down find i(vdq) at=600n
let c_ramp_f_per_um = abs(i_up - i_down)/(2*0.2e6)/10
let cp_ramp_f_per_um = abs(ip_up - ip_down)/(2*0.2e6)/10
print c_ramp_f_per_um
print cp_ramp_f_per_um
.endc
"""


def test_drain_capacitance_against_a_ramp(tmp_path, typical, drains):
    values = ngspice.run(DRAIN_RAMP, typical, tmp_path / "ramp")
    assert drains["nmos"] == pytest.approx(values["c_ramp_f_per_um"], rel=0.05, abs=0)
    assert drains["pmos"] == pytest.approx(values["cp_ramp_f_per_um"], rel=0.05, abs=0)


def test_garbled_drain_run_fails(tmp_path, typical, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: {"cn_f_per_um": 1e-15, "cp_f_per_um": -1e-16})
    with pytest.raises(ModelError, match="pmos drain capacitance"):
        inverters.drain_capacitance(typical, tmp_path)
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: {"cn_f_per_um": 1e-15})
    with pytest.raises(ngspice.SimulationError):
        inverters.drain_capacitance(typical, tmp_path)


@pytest.mark.parametrize("nmos, pmos, message", [(1.01e-13, 1e-15, "nmos"), (1e-15, 1.01e-13, "pmos"),
                                                 (0.0, 1e-15, "nmos"), (1e-15, 0.0, "pmos")])
def test_drain_capacitance_past_its_bounds_fails(tmp_path, typical, monkeypatch, nmos, pmos, message):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: {"cn_f_per_um": nmos, "cp_f_per_um": pmos})
    with pytest.raises(ModelError, match=f"{message} drain capacitance"):
        inverters.drain_capacitance(typical, tmp_path)


def test_drain_capacitance_inside_its_bounds_keeps_each_kind(tmp_path, typical, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: {"cn_f_per_um": 0.99e-13, "cp_f_per_um": 2e-16})
    assert inverters.drain_capacitance(typical, tmp_path) == {"nmos": 0.99e-13, "pmos": 2e-16}


# the chain

def test_capacitance_matrix_hand_values(tables, typical, drains):
    chain = first_cut(tables, typical, drains)
    state = [chain.trip1, chain.trip1, chain.trip2, chain.trip2]
    matrix = inverters.capacitances(chain, 20e-12, state)
    assert np.allclose(matrix, matrix.T, rtol=0, atol=0)
    overlap = chain.first.overlap(chain.trip1)
    # at the auto-zero point every device is saturated, so the diagonal is the fixed loads and the couplings
    assert matrix[0, 0] == pytest.approx(20e-12 + chain.c_in + overlap, rel=1e-12, abs=0)
    assert matrix[1, 1] == pytest.approx(chain.c_out1 + overlap + chain.coupling, rel=1e-12, abs=0)
    assert matrix[0, 1] == pytest.approx(-overlap, rel=1e-12, abs=0)
    assert matrix[1, 2] == pytest.approx(-chain.coupling, rel=1e-12, abs=0)
    assert matrix[0, 2] == matrix[0, 3] == matrix[1, 3] == 0


def test_decision_against_the_schematic_bench(tables, typical, drains):
    # the second simulation is the schematic decision bench of make size, at tt, on the committed sizing
    committed = json.loads(COMMITTED.read_text())
    point = committed["predictions"]["search"]["tried"][-1]["point"]
    assert committed["comparator"]["devices"] == firstcut.devices(tuple(point["inv1"]), tuple(point["inv2"]))
    schematic = committed["predictions"]["schematic"]["tt"]
    chain = inverters.comparator(tables, "tt", tuple(point["inv1"]), tuple(point["inv2"]), typical.vdda,
                                 typical.vddd, drains, sizing.cmim_value(10, 10) * 1e-15)
    array = committed["predictions"]["nodes"]["tt"]["msb_f"]
    period = 1 / committed["clock_hz"]
    lsb = typical.vdda / 1024
    down = inverters.decide(chain, inverters.DOWN, (0.55 * period,), array, lsb, 0.45 * period)
    carry = inverters.decide(chain, inverters.CARRY, (period, 0.55 * period), array, lsb, 0.45 * period)
    # the model leaves out the enable switches and the channel's kick on IN; on the first cut it ran 17 to 25 %
    # fast
    assert 0.6 <= down * 1e9 / schematic["decide_down_ns"] <= 1.0
    assert 0.6 <= carry * 1e9 / schematic["decide_carry_ns"] <= 1.0


def test_decision_mirrors_and_slows_with_less_overdrive(tables, typical, drains):
    chain = first_cut(tables, typical, drains)
    period, lsb = 2e-6, typical.vdda / 1024
    down = inverters.decide(chain, (-32.0, 0.5), (0.55 * period,), 20e-12, lsb, 0.45 * period)
    up = inverters.decide(chain, (32.0, -0.5), (0.55 * period,), 20e-12, lsb, 0.45 * period)
    slow = inverters.decide(chain, (-32.0, 0.25), (0.55 * period,), 20e-12, lsb, 0.45 * period)
    assert up is not None and 0.5 < up / down < 2
    assert slow > 1.3 * down


def test_decision_that_does_not_come_is_none(tables, typical, drains):
    chain = first_cut(tables, typical, drains)
    assert inverters.decide(chain, inverters.DOWN, (1.1e-6,), 20e-12, typical.vdda / 1024, 50e-9) is None


def test_settling_ends_at_the_trip_point(tables, typical, drains):
    chain = first_cut(tables, typical, drains)
    start = inverters.settle(chain, 20e-12, 1e-12)
    assert start == pytest.approx(typical.vdda - chain.trip1, rel=1e-3, abs=0)
    early, late = (inverters.settle(chain, 20e-12, duration) for duration in (2e-6, 6e-6))
    assert 0 <= late < early < start


def test_settling_tail_against_its_time_constant(tables, typical, drains):
    # near the trip point INV1 tied to its input is a conductance G, the slope of its current, loaded by the
    # array, its own gate and output and cc in series with in2
    # a small array, so that out1 is near 1 % of the load
    chain = first_cut(tables, typical, drains)
    array, step = 0.1e-12, 1e-4
    conductance = (chain.first.current(chain.trip1 - step, chain.trip1 - step)
                   - chain.first.current(chain.trip1 + step, chain.trip1 + step)) / (2 * step)
    load = array + chain.c_in + chain.c_out1 + chain.coupling * chain.c_in2 / (chain.coupling + chain.c_in2)
    tau = load / conductance
    assert chain.c_out1 > 0.005 * load
    # from 8 to 14 time constants the residue is 0.4 mV to 1 uV, inside one row of the tables
    early, late = (inverters.settle(chain, array, count * tau) for count in (8, 14))
    assert 0 < late < early < 1e-3
    assert math.log(early / late) == pytest.approx(6.0, rel=1e-3, abs=0)
