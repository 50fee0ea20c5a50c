import numpy as np
import pytest

from gigcap.benches import carries

LSB = 3.3 / 1024
TCLK, R0, STEP = 1.6e-6, 7 * 1.6e-6, 20 * 1.6e-6
VDDD, ATTENUATION, REFERENCE = 1.2, 0.95, 1.46
OFFSET = 0.12


def converted(weights, inputs, codes=None):
    """Samples of the bench's waveforms for a SAR loop on the given bit weights (LSB, bit 9 first): the node
    at its reference and at every decision, VIN, EOC and D. The node is REFERENCE + ATTENUATION (DAC - VIN)."""
    samples = []
    for index, vin in enumerate(inputs):
        reset, accepted, node = R0 + index * STEP, 0.0, {}
        result = 0
        for bit, weight in zip(range(9, -1, -1), weights):
            trial = accepted + weight
            node[bit] = REFERENCE + ATTENUATION * LSB * (trial - vin / LSB + OFFSET)
            if vin / LSB - OFFSET >= trial:
                accepted, result = trial, result | 1 << bit
        if codes is not None:
            result = codes[index]
        level = {"vin": vin, "eoc": 0.0, **{f"d{bit}": 0.0 for bit in range(10)}}
        samples.append((reset + 6 * TCLK - 10e-9, {**level, "msb": REFERENCE}))
        for bit in range(9, -1, -1):
            samples.append((reset + (16 - bit) * TCLK - 3e-9, {**level, "msb": node[bit]}))
        done = {**level, "msb": 3.3, "eoc": VDDD, **{f"d{bit}": VDDD * (result >> bit & 1) for bit in range(10)}}
        samples.append((reset + 16.2 * TCLK, done))
        samples.append((reset + 16.4 * TCLK, done))
    time = np.array([moment for moment, _ in samples])
    return time, {name: np.array([values[name] for _, values in samples]) for name in carries.COLUMNS}


def inputs():
    return [(carry + side + OFFSET) * LSB for carry, _ in carries.CARRIES for side in (-0.3, 0.3)]


def binary(extra_bit=None, extra=0.0):
    return [2.0 ** bit + (extra if bit == extra_bit else 0.0) for bit in range(9, -1, -1)]


def test_ideal_weights_give_no_dnl():
    time, data = converted(binary(), inputs())
    found, dnl, wrong = carries.figures(time, data, LSB, TCLK, R0, STEP, VDDD)
    assert wrong == 0
    assert max(abs(value) for value in dnl.values()) < 1e-9
    assert found[512]["attenuation"] == pytest.approx(ATTENUATION)
    # the common offset stays in the levels and leaves the DNL
    assert found[512]["at"] == pytest.approx(512 + OFFSET)


@pytest.mark.parametrize("extra", [0.25, -0.25])
def test_heavy_or_light_msb_by_hand(extra):
    # bit 9 weighs 512 + e: code 511 is 1 + e wide and code 512 keeps its width, in either sense
    time, data = converted(binary(9, extra), inputs())
    _, dnl, wrong = carries.figures(time, data, LSB, TCLK, R0, STEP, VDDD)
    assert wrong == 0
    assert dnl[511] == pytest.approx(extra) and dnl[512] == pytest.approx(0, abs=1e-9)
    assert dnl[255] == pytest.approx(0, abs=1e-9) and dnl[31] == pytest.approx(0, abs=1e-9)


def test_light_bit_5_moves_both_codes_at_the_small_carry():
    # bit 5 at 32 - 0.1: T32 drops by 0.1 and T33 with it, so code 31 is 0.9 wide and code 32 keeps 1
    time, data = converted(binary(5, -0.1), inputs())
    _, dnl, _ = carries.figures(time, data, LSB, TCLK, R0, STEP, VDDD)
    assert dnl[31] == pytest.approx(-0.1) and dnl[32] == pytest.approx(0, abs=1e-9)


def test_past_the_limit_either_way():
    for extra, worst in ((0.71, "max"), (-0.71, "min")):
        time, data = converted(binary(8, extra), inputs())
        _, dnl, _ = carries.figures(time, data, LSB, TCLK, R0, STEP, VDDD)
        value = max(dnl.values()) if worst == "max" else min(dnl.values())
        assert abs(value) > 0.7


def test_wrong_code_is_counted():
    codes = [511, 511, 255, 256, 31, 32]
    time, data = converted(binary(), inputs(), codes)
    _, _, wrong = carries.figures(time, data, LSB, TCLK, R0, STEP, VDDD)
    assert wrong == 1


def test_eoc_low_counts_as_a_wrong_code():
    time, data = converted(binary(), inputs())
    data["eoc"][:] = 0
    _, _, wrong = carries.figures(time, data, LSB, TCLK, R0, STEP, VDDD)
    assert wrong == 6


def test_inputs_out_of_order_fail():
    swapped = inputs()
    swapped[0], swapped[1] = swapped[1], swapped[0]
    time, data = converted(binary(), swapped)
    with pytest.raises(carries.CarriesError, match="not in order"):
        carries.figures(time, data, LSB, TCLK, R0, STEP, VDDD)


def test_command_on_a_folder(tmp_path):
    time, data = converted(binary(9, 0.25), inputs())
    columns = []
    for name in carries.COLUMNS:
        columns += [time, data[name]]
    np.savetxt(tmp_path / "carries.txt", np.column_stack(columns))
    (tmp_path / "run.log").write_text(f"lsb_v = {LSB}\ntclk_s = {TCLK}\nr0_s = {R0}\nstep_s = {STEP}\n")
    assert carries.main(["--folder", str(tmp_path), "--vddd", str(VDDD)]) == 0


@pytest.mark.parametrize("damage", ["no_log", "short_log", "garbled", "no_data", "no_vddd"])
def test_missing_or_garbled_input_fails(tmp_path, damage, capsys):
    time, data = converted(binary(), inputs())
    columns = []
    for name in carries.COLUMNS:
        columns += [time, data[name]]
    np.savetxt(tmp_path / "carries.txt", np.column_stack(columns))
    (tmp_path / "run.log").write_text(f"lsb_v = {LSB}\ntclk_s = {TCLK}\nr0_s = {R0}\nstep_s = {STEP}\n")
    vddd = str(VDDD)
    if damage == "no_log":
        (tmp_path / "run.log").unlink()
    elif damage == "short_log":
        (tmp_path / "run.log").write_text(f"lsb_v = {LSB}\n")
    elif damage == "garbled":
        (tmp_path / "carries.txt").write_text("1 2 3\nfour five six\n")
    elif damage == "no_data":
        (tmp_path / "carries.txt").unlink()
    elif damage == "no_vddd":
        vddd = "nan"
    assert carries.main(["--folder", str(tmp_path), "--vddd", vddd]) == 1
    assert "carries:" in capsys.readouterr().err
