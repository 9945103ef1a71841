from pathlib import Path

import pytest

from baselinedrift import config, limits

CASES = Path(__file__).parent / "cases" / "config"
ROOT = Path(__file__).parent.parent


def base(**measure):
    data = {"library": {"cells": ["INVx1"], "flavours": ["R"], "corners": ["tt"]}}
    if measure:
        data["measure"] = measure
    return data


def test_shipped_configurations_load():
    sample = config.load(ROOT / "config" / "sample.toml")
    assert sample.cells == ["NOR3x1", "XOR2xp5", "INVx1", "NAND2xp5", "BUFx8"]
    assert sample.build_dir == Path("build/sample")
    assert sample.netlist_dir == Path("build/netlist")
    assert sample.support_cells == ["INVx1", "NAND2xp5", "NOR3x1"]
    assert sample.signoff == ["signoff/baselinedrift.toml", "signoff/ecsm.toml"]
    full = config.load(ROOT / "config" / "default.toml")
    assert len(full.cells) == 8 and full.flavours == ["R", "L", "SL"]
    assert full.support_cells == []


def test_missing_file_fails():
    with pytest.raises(config.ConfigError, match="cannot read"):
        config.load(CASES / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(config.ConfigError, match="not valid TOML"):
        config.load(CASES / "garbled.toml")


def test_unknown_key_and_section_fail():
    data = base()
    data["library"]["cell"] = ["INVx1"]
    with pytest.raises(config.ConfigError, match="library.cell"):
        config.parse(data, "case")
    with pytest.raises(config.ConfigError, match=r"\[ageing_nokit\]"):
        config.parse({**base(), "ageing_nokit": {}}, "case")


def test_wrong_type_fails():
    data = base()
    data["run"] = {"workers": "8"}
    with pytest.raises(config.ConfigError, match="run.workers"):
        config.parse(data, "case")
    data["run"] = {"keep_raw": 1}
    with pytest.raises(config.ConfigError, match="run.keep_raw"):
        config.parse(data, "case")


def test_missing_list_fails():
    data = base()
    del data["library"]["corners"]
    with pytest.raises(config.ConfigError, match="library.corners is missing"):
        config.parse(data, "case")


def test_unknown_flavour_and_corner_fail():
    data = base()
    data["library"]["flavours"] = ["nokit"]
    with pytest.raises(config.ConfigError, match="unknown flavour 'nokit'"):
        config.parse(data, "case")
    data = base()
    data["library"]["corners"] = ["tt", "nokit"]
    with pytest.raises(config.ConfigError, match="unknown corner 'nokit'"):
        config.parse(data, "case")


def test_settle_tolerance_limits():
    assert config.parse(base(settle_tolerance=0.099), "case").settle_tolerance == 0.099
    with pytest.raises(config.ConfigError, match="settle_tolerance"):
        config.parse(base(settle_tolerance=0.1), "case")
    with pytest.raises(config.ConfigError, match="settle_tolerance"):
        config.parse(base(settle_tolerance=0), "case")


def test_retry_and_step_limits():
    assert config.parse(base(settle_retries=10), "case").settle_retries == 10
    with pytest.raises(config.ConfigError, match="settle_retries"):
        config.parse(base(settle_retries=11), "case")
    assert config.parse(base(window_steps=50), "case").window_steps == 50
    with pytest.raises(config.ConfigError, match="window_steps"):
        config.parse(base(window_steps=49), "case")


def test_check_bound_limits():
    with pytest.raises(config.ConfigError, match="check_percent"):
        config.parse(base(check_percent=0), "case")
    with pytest.raises(config.ConfigError, match="check_floor_ps"):
        config.parse(base(check_floor_ps=-0.1), "case")


def test_check_bound_may_tighten_but_not_loosen():
    accepted = config.parse(base(check_percent=5, check_floor_ps=2), "case")
    assert (accepted.check_percent, accepted.check_floor_ps) == (5, 2)
    tighter = config.parse(base(check_percent=2.5, check_floor_ps=0), "case")
    assert (tighter.check_percent, tighter.check_floor_ps) == (2.5, 0)
    with pytest.raises(config.ConfigError, match="measure.check_percent .*specification's bound"):
        config.parse(base(check_percent=5.01), "case")
    with pytest.raises(config.ConfigError, match="measure.check_floor_ps .*specification's bound"):
        config.parse(base(check_floor_ps=2.01), "case")


def test_unset_check_bound_is_the_specification_s():
    parsed = config.parse(base(), "case")
    assert (parsed.check_percent, parsed.check_floor_ps) == (limits.CHECK_PERCENT, limits.CHECK_FLOOR_PS) == (5, 2)


def test_fractions_must_rise_inside_the_swing():
    with pytest.raises(config.ConfigError, match="must rise"):
        config.parse(base(fractions=[0.1, 0.5, 0.3]), "case")
    with pytest.raises(config.ConfigError, match="fractions"):
        config.parse(base(fractions=[0.0, 0.5]), "case")


def test_cache_follows_build_dir():
    data = base()
    data["run"] = {"build_dir": "elsewhere"}
    assert config.parse(data, "case").cache_dir == Path("elsewhere/cache")


def test_support_cells_and_signoff():
    data = base()
    data["library"]["support_cells"] = ["INVx1"]
    data["run"] = {"signoff": ["signoff/baselinedrift.toml"]}
    parsed = config.parse(data, "case")
    assert (parsed.support_cells, parsed.signoff) == (["INVx1"], ["signoff/baselinedrift.toml"])
    parsed = config.parse(base(), "case")
    assert (parsed.support_cells, parsed.signoff) == ([], [])


@pytest.mark.parametrize("section, key, value, message", [
    ("library", "support_cells", ["INVx1", ""], "support_cells must be a list of names"),
    ("library", "support_cells", [1], "support_cells must be a list of names"),
    ("library", "support_cells", "INVx1", "library.support_cells has the wrong type"),
    ("run", "signoff", [""], "signoff must be a list of names"),
    ("run", "signoff", [["signoff/baselinedrift.toml"]], "signoff must be a list of names"),
    ("run", "signoff", "signoff/baselinedrift.toml", "run.signoff has the wrong type"),
])
def test_support_cells_and_signoff_must_be_names(section, key, value, message):
    data = base()
    data.setdefault(section, {})[key] = value
    with pytest.raises(config.ConfigError, match=message):
        config.parse(data, "case")


@pytest.mark.parametrize("cells", [["NAND2xp5"], ["INVx1", "NAND2xp5"], ["INVx1_ASAP7_75t_R"]])
def test_support_cell_outside_library_cells_fails(cells):
    data = base()
    data["library"]["support_cells"] = cells
    with pytest.raises(config.ConfigError, match=f"support_cells names {cells[-1]}, which library.cells lacks"):
        config.parse(data, "case")
