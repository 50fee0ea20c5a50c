from pathlib import Path

import pytest

from gigcap.generators.cards import CardError, one_line

CASE = (Path(__file__).parent / "cases" / "vlsirtools_two_devices.sp").read_text()


def test_cards_are_joined_unquoted_and_lose_m_of_one():
    text = one_line(CASE.replace("{m}", "1"), "pair", "* header")
    assert text.splitlines() == ["* header",
                                 ".subckt pair A B VSS",
                                 "xmn1 A B VSS VSS sg13_hv_nmos w=4u l=8u ng=1",
                                 "xcc A B cap_cmim w=10u l=10u",
                                 ".ends pair"]


@pytest.mark.parametrize("m", ["2", "0.5", "0", "1.5"])
def test_multiplier_other_than_one_is_refused(m):
    with pytest.raises(CardError, match="xmn1"):
        one_line(CASE.replace("{m}", m), "pair", "* header")


def test_case_has_the_multiplier_mark_on_one_card_only():
    cards = [line for line in CASE.splitlines() if not line.startswith("*")]
    assert sum(line.count("{m}") for line in cards) == 1
