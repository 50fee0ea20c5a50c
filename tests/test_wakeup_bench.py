import numpy as np
import pytest

from gigcap.benches import wakeup

TCLK, PD, RELEASE, VDDD = 1.6e-6, 24.75 * 1.6e-6, 39.25 * 1.6e-6, 1.2


def waves(eoc_fall=PD + 5e-9, conversions=((42 * TCLK, 300),), stale=False):
    """EOC, comp_en and D of the first run: a conversion ending with code 700 before PD, then the woken ones."""
    time = np.arange(0, 80 * TCLK, 1e-9)
    eoc = np.where((time > 23 * TCLK) & (time < eoc_fall), VDDD, 0.0)
    if stale:
        eoc = np.where(time > 23 * TCLK, VDDD, 0.0)
    enable = np.zeros_like(time)
    code = np.full(time.shape, 700)
    for reset, value in conversions:
        enable[(time > reset) & (time < reset + 16 * TCLK)] = VDDD
        eoc = np.where((time > reset) & (time < reset + 16 * TCLK), 0.0, eoc)
        eoc = np.where(time > reset + 16 * TCLK, VDDD, eoc)
        code = np.where(time > reset + 16 * TCLK, value, code)
    data = {"eoc": eoc, "comp_en": enable}
    for bit in range(10):
        data[f"d{bit}"] = VDDD * (code >> bit & 1)
    return time, data


def test_one_woken_conversion_by_hand():
    time, data = waves()
    found = wakeup.figures(time, data, TCLK, PD, RELEASE, VDDD)
    # the reset cycle at 42 cycles, EOC 16 cycles later, 18.75 cycles after the release
    assert found["t_valid_us"] == pytest.approx(18.75 * 1.6, abs=0.01)
    assert found["false_eoc"] == 0 and found["conversion_cycles"] == 17
    assert found["eoc_clear_ns"] == pytest.approx(5, abs=1.01)


def test_eoc_still_high_at_the_release_is_false():
    time, data = waves(eoc_fall=RELEASE + 1e-6)
    with pytest.raises(wakeup.WakeupError, match="did not fall"):
        wakeup.figures(time, data, TCLK, PD, RELEASE, VDDD)
    time, data = waves(stale=True)
    with pytest.raises(wakeup.WakeupError):
        wakeup.figures(time, data, TCLK, PD, RELEASE, VDDD)


def test_second_conversion_is_false():
    time, data = waves(conversions=((42 * TCLK, 300), (62 * TCLK - 3 * TCLK, 300)))
    found = wakeup.figures(time, data, TCLK, PD, RELEASE, VDDD)
    assert found["false_eoc"] == 1


def test_wrong_first_code_fails():
    time, data = waves(conversions=((42 * TCLK, 301),))
    with pytest.raises(wakeup.WakeupError, match="no EOC with code 300"):
        wakeup.figures(time, data, TCLK, PD, RELEASE, VDDD)


def test_missing_files_fail(tmp_path, capsys):
    assert wakeup.main(["--folder", str(tmp_path), "--vddd", "1.2"]) == 1
    assert "wakeup:" in capsys.readouterr().err
