import pytest


def test_relative_only_form_passes_a_capacitance_twice_too_large():
    # approx keeps an absolute tolerance of 1e-12 unless abs is given, which swallows any value in farads
    assert 2e-15 == pytest.approx(1e-15, rel=1e-12)
    assert 0.6e-12 == pytest.approx(0.3e-12)


def test_form_used_in_these_tests_fails_it():
    assert 2e-15 != pytest.approx(1e-15, rel=1e-12, abs=0)
    assert 0.6e-12 != pytest.approx(0.3e-12, rel=1e-6, abs=0)
    assert 1.000001e-15 == pytest.approx(1e-15, rel=1e-5, abs=0)
