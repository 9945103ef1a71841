from pathlib import Path

import pytest

from baselinedrift import ageing, config

CASES = Path(__file__).parent / "cases" / "ageing"


def setting(**ageing_keys):
    data = {"library": {"cells": ["INVx1"], "flavours": ["R"], "corners": ["tt", "tt_a10y"]}}
    if ageing_keys:
        data["ageing"] = ageing_keys
    return config.parse(data, "case")


def test_power_law_by_hand():
    # 25 mV after one year, exponent 0.16: 25 * 10 ** 0.16 = 36.14 mV after ten years
    assert config.shift_mv(setting(), 10) == pytest.approx(36.136, abs=1e-3)
    assert config.shift_mv(setting(), 1) == pytest.approx(25.0)
    assert config.shift_mv(setting(amplitude_mv=10, exponent=0.5), 4) == pytest.approx(20.0)


@pytest.mark.parametrize("keys, name", [
    ({"amplitude_mv": 0}, "ageing.amplitude_mv"),
    ({"amplitude_mv": -5}, "ageing.amplitude_mv"),
    ({"exponent": 0}, "ageing.exponent"),
    ({"exponent": 1}, "ageing.exponent"),
    ({"stress_years": [1, 0]}, "ageing.stress_years"),
    ({"stress_years": [-1, 10]}, "ageing.stress_years"),
    ({"stress_years": []}, "ageing.stress_years"),
])
def test_refused_values_name_their_key(keys, name):
    with pytest.raises(config.ConfigError, match=name):
        setting(**keys)


def test_largest_shift_limit():
    # 69.1 * 10 ** 0.16 = 99.88 mV is accepted, 69.2 * 10 ** 0.16 = 100.03 mV is refused
    assert setting(amplitude_mv=69.1).amplitude_mv == 69.1
    with pytest.raises(config.ConfigError, match="ageing.amplitude_mv gives a largest shift of 100.0 mV"):
        setting(amplitude_mv=69.2)


def test_aged_corner_needs_its_stress_time():
    with pytest.raises(config.ConfigError, match="tt_a10y"):
        setting(stress_years=[1, 5])
    with pytest.raises(config.ConfigError, match="unknown corner 'nokit_a10y'"):
        config.parse({"library": {"cells": ["INVx1"], "flavours": ["R"], "corners": ["nokit_a10y"]}}, "case")


def test_corner_names():
    assert config.base_corner("ss_a10y") == "ss" and config.corner_age("ss_a10y") == 10.0
    assert config.base_corner("tt") == "tt" and config.corner_age("tt") is None
    assert ageing.suffix(10.0) == "a10y" and ageing.suffix(2.5) == "a2.5y"


def test_shifted_card_lowers_phig_only():
    kit = (CASES / "cards.pm").read_text()
    card = ageing.shifted_card(kit, "pmos_rvt", 0.03614, "a10y")
    assert ".model pmos_rvt_a10y bsimcmg_va type = -1" in card
    assert "phig    = 4.77466" in card
    assert "u0      = 0.0209" in card and "nmos" not in card
    original = ageing.model_block(kit, "pmos_rvt").splitlines()
    shifted = card.splitlines()[1:]
    assert len(original) == len(shifted)
    assert sum(a != b for a, b in zip(original, shifted)) == 2


def test_card_problems_fail():
    kit = (CASES / "cards.pm").read_text()
    with pytest.raises(ageing.AgeingError, match="pmos_slvt is not defined"):
        ageing.shifted_card(kit, "pmos_slvt", 0.01, "a1y")
    with pytest.raises(ageing.AgeingError, match="2 phig fields"):
        ageing.shifted_card(kit, "pmos_lvt", 0.01, "a1y")


def test_aged_netlist_moves_only_the_pmos():
    kit = (CASES / "cards.pm").read_text()
    aged = ageing.aged_netlist((CASES / "inverter.sp").read_text(), kit, 0.025, "a1y")
    assert "NM1 Y A VDD VDD pmos_rvt_a1y L=2e-08" in aged
    assert "NM0 Y A VSS VSS nmos_rvt L=2e-08" in aged
    assert aged.count(".model") == 1 and ".model pmos_rvt_a1y" in aged


def test_netlist_without_pmos_fails():
    kit = (CASES / "cards.pm").read_text()
    text = (CASES / "inverter.sp").read_text().replace("pmos_rvt", "nmos_rvt")
    with pytest.raises(ageing.AgeingError, match="no pMOS"):
        ageing.aged_netlist(text, kit, 0.025, "a1y")
