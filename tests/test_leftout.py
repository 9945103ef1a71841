from pathlib import Path

import pytest

from baselinedrift import config, leftout
from baselinedrift.leftout import LeftOutError

ROOT = Path(__file__).parent.parent
CASES = "tests/cases/leftout"
NOR3 = "NOR3x1_ASAP7_75t_R"
XOR2 = "XOR2xp5_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"
NAND2 = "NAND2xp5_ASAP7_75t_R"
GROUP = "C->Y/negative_unate/default/rise"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # sign-off files and their includes are named from the project root
    monkeypatch.chdir(ROOT)


def setting(signoff=("sample.toml", "ecsm.toml"), flavours=("R",)):
    return config.parse({"library": {"cells": ["NOR3x1", "XOR2xp5", "INVx1", "NAND2xp5"], "flavours": list(flavours),
                                     "corners": ["tt", "ss"], "support_cells": ["INVx1", "NAND2xp5"]},
                         "run": {"signoff": [f"{CASES}/{name}" for name in signoff]}}, "case")


def cell(name=NOR3, corner="tt", missed=True, written=False, flavour="R"):
    return leftout.Model("check-points", corner, flavour, name, None, missed, written, "cell_rise +3.100 ps")


def group(name=NOR3, missed=True, written=False, charged="", timing_group=GROUP):
    return leftout.Model("playback", "tt", "R", name, timing_group, missed, written, "inner point +2.60 ps", charged)


def row(model):
    return leftout.key(model.check, model.name)


def present(cell_name, corner, *names):
    return [f"{name}:liberty:{cell_name}/{corner}/present" for name in names]


def pending(*keys):
    return {key: "missed its check points at slew 7.07 ps, load 1.02 fF" for key in keys}


def judged(rows, check, models, setup=None):
    lines = []
    failures = leftout.judge(setup or setting(), rows, check, models, lines.append)
    return failures, "\n".join(lines)


# Names and keys

def test_model_names_and_keys():
    name = leftout.model_name("ss_a10y", "R", NOR3, GROUP)
    assert name == f"ss_a10y/R/{NOR3}/{GROUP}"
    assert leftout.key("playback", name) == f"baselinedrift-own:left-out:playback:{name}"
    assert leftout.parts(name) == ("ss_a10y", "R", NOR3, GROUP)
    assert leftout.parts(leftout.model_name("tt", "R", NOR3)) == ("tt", "R", NOR3, None)


def test_check_without_models_to_leave_out_fails():
    # a timed path has no single model to leave out
    with pytest.raises(LeftOutError, match="'chain' is not a check"):
        leftout.key("chain", leftout.model_name("tt", "R", INV))


# Sign-off's own keys

def test_signoff_listing_takes_corners_from_its_include():
    name, cells, corners = leftout.signoff_listing(Path(CASES) / "sample.toml")
    assert name == "sample"
    assert cells == {NOR3, XOR2, INV, NAND2}
    assert corners == {"tt", "ss"}
    assert leftout.signoff_listing(Path(CASES) / "ecsm.toml") == ("sample_ecsm", {NOR3, INV}, {"tt"})


def test_present_keys_in_each_configuration_that_lists_the_cell():
    signoff = setting().signoff
    assert leftout.present_keys(signoff, NOR3, "tt") == present(NOR3, "tt", "sample", "sample_ecsm")
    assert leftout.present_keys(signoff, NOR3, "ss") == present(NOR3, "ss", "sample")
    assert leftout.present_keys(signoff, XOR2, "tt") == present(XOR2, "tt", "sample")
    assert leftout.present_keys(signoff, "BUFx8_ASAP7_75t_R", "tt") == []
    assert leftout.present_keys(signoff, NOR3, "ff") == []


BAD_SIGNOFF = [
    ("absent.toml", "cannot be read"),
    ("garbled.toml", "not valid TOML"),
    ("missing_include.toml", "absent.limits.toml: the sign-off configuration cannot be read"),
    ("no_corner.toml", "lists no cell or no corner"),
    ("variable_name.toml", "is not a plain name"),
]


@pytest.mark.parametrize("name, message", BAD_SIGNOFF)
def test_bad_signoff_configuration_fails(name, message):
    with pytest.raises(LeftOutError, match=message):
        leftout.signoff_listing(Path(CASES) / name)


@pytest.mark.parametrize("name, message", BAD_SIGNOFF)
def test_bad_signoff_configuration_fails_the_rule(name, message):
    model = cell()
    with pytest.raises(LeftOutError, match=message):
        judged(pending(row(model)), "check-points", [model], setting(signoff=("sample.toml", name)))


@pytest.mark.parametrize("name", ["cells_as_text.toml", "library_as_text.toml"])
def test_signoff_configuration_of_wrong_types_fails(name):
    model = cell()
    with pytest.raises(LeftOutError, match=name):
        judged(pending(row(model)), "check-points", [model], setting(signoff=(name,)))


# Written models

def test_written_model_within_its_bound_passes():
    assert judged({}, "check-points", [cell(missed=False, written=True)]) == (0, "")
    assert judged({}, "playback", [group(missed=False, written=True)]) == (0, "")


@pytest.mark.parametrize("model", [cell(missed=True, written=True), group(missed=True, written=True)],
                         ids=["cell", "group"])
def test_missed_model_that_is_written_fails(model):
    failures, text = judged({}, model.check, [model])
    assert failures == 1
    assert f"FAIL {model.name}: misses {model.check} ({model.error}) but is written" in text


def test_row_naming_a_written_group_fails():
    model = group(missed=False, written=True)
    failures, text = judged(pending(row(model)), "playback", [model])
    assert failures == 1 and f"is written but stands on the pending list as {row(model)}" in text


@pytest.mark.parametrize("keys", [[row(cell())], present(NOR3, "tt", "sample_ecsm")], ids=["own", "signoff"])
def test_row_naming_a_written_cell_fails(keys):
    failures, text = judged(pending(*keys), "check-points", [cell(missed=False, written=True)])
    assert failures == 1 and f"stands on the pending list as {keys[0]}" in text


# Left-out models

def test_left_out_group_with_its_row_passes():
    model = group()
    failures, text = judged(pending(row(model)), "playback", [model])
    assert failures == 0
    assert text == f"left out {model.name}: inner point +2.60 ps"


def test_group_left_out_by_its_row_alone_passes():
    model = group(missed=False)
    failures, text = judged({row(model): "the first-cell probe misses by 2.4 ps"}, "playback", [model])
    assert failures == 0 and text.endswith("the first-cell probe misses by 2.4 ps")


def test_left_out_group_without_its_row_fails():
    model = group()
    failures, text = judged(pending(), "playback", [model])
    assert failures == 1 and f"is left out but the pending list lacks {row(model)}" in text


def test_left_out_cell_with_its_row_and_both_signoff_keys_passes():
    model = cell()
    failures, text = judged(pending(row(model), *present(NOR3, "tt", "sample", "sample_ecsm")), "check-points",
                            [model])
    assert failures == 0
    assert text == f"left out tt/R/{NOR3}: cell_rise +3.100 ps"


@pytest.mark.parametrize("dropped", [0, 1, 2], ids=["own", "sample", "sample_ecsm"])
def test_left_out_cell_lacking_one_key_fails(dropped):
    model = cell()
    keys = [row(model)] + present(NOR3, "tt", "sample", "sample_ecsm")
    lacking = keys.pop(dropped)
    failures, text = judged(pending(*keys), "check-points", [model])
    assert failures == 1 and f"the pending list lacks {lacking}" in text


def test_left_out_cell_needs_only_the_configurations_that_list_it():
    at_ss = cell(corner="ss")
    assert judged(pending(row(at_ss), *present(NOR3, "ss", "sample")), "check-points", [at_ss])[0] == 0
    assert judged(pending(row(at_ss)), "check-points", [at_ss])[0] == 1
    xor = cell(XOR2)
    assert judged(pending(row(xor), *present(XOR2, "tt", "sample")), "check-points", [xor])[0] == 0


def test_cell_within_bound_that_is_not_written_fails():
    failures, text = judged({}, "check-points", [cell(missed=False)])
    assert failures == 1 and "is left out but the pending list lacks" in text


@pytest.mark.parametrize("name, configurations", [(INV, ("sample", "sample_ecsm")), (NAND2, ("sample",))])
def test_support_cell_may_not_be_left_out(name, configurations):
    model = cell(name)
    failures, text = judged(pending(row(model), *present(name, "tt", *configurations)), "check-points", [model])
    assert failures == 1 and f"{name} is a support cell" in text


def test_support_cell_of_each_flavour():
    model = cell("INVx1_ASAP7_75t_L", flavour="L")
    failures, text = judged(pending(row(model)), "check-points", [model], setting(flavours=("R", "L")))
    assert failures == 1 and "INVx1_ASAP7_75t_L is a support cell" in text


def test_playback_miss_charged_to_the_receiver_fails():
    model = group(charged="receiver")
    failures, text = judged(pending(row(model)), "playback", [model])
    assert failures == 1 and "a miss of the receiver's ECSM receiver model" in text
    assert judged(pending(row(model)), "playback", [group(charged="waveform")])[0] == 0


# Rows

@pytest.mark.parametrize("check, name", [
    ("check-points", f"tt/R/{NOR3}"),
    ("check-points", f"ss/R/{XOR2}"),
    ("playback", f"tt/R/{NOR3}/{GROUP}"),
    ("playback", f"tt/R/{NOR3}/C->Y/negative_unate/default/fall"),
    ("playback", f"tt/R/{INV}/A->Y/negative_unate/default/rise"),
])
def test_row_naming_a_model_the_check_did_not_judge_fails(check, name):
    judged_model = cell(XOR2, missed=False, written=True) if check == "check-points" else group(
        missed=False, written=True, timing_group="A->Y/negative_unate/default/rise")
    failures, text = judged(pending(leftout.key(check, name)), check, [judged_model])
    assert failures == 1 and f"{leftout.key(check, name)} names no model that {check} judged" in text


@pytest.mark.parametrize("name", ["tt/R/BUFx8_ASAP7_75t_R", f"ff/R/{NOR3}", "tt/L/NOR3x1_ASAP7_75t_L"],
                         ids=["cell", "corner", "flavour"])
def test_row_outside_this_configuration_is_ignored(name):
    model = cell(XOR2, missed=False, written=True)
    assert judged(pending(leftout.key("check-points", name)), "check-points", [model]) == (0, "")


@pytest.mark.parametrize("name", ["tt/R", "tt", "", f"tt//{NOR3}", f"/R/{NOR3}"])
def test_garbled_row_fails(name):
    rows = pending(f"baselinedrift-own:left-out:check-points:{name}")
    with pytest.raises(LeftOutError, match="is not corner/flavour/cell"):
        judged(rows, "check-points", [cell(missed=False, written=True)])
    with pytest.raises(LeftOutError, match="is not corner/flavour/cell"):
        leftout.listed_cells(rows, "tt", "R")


def test_model_of_another_check_fails():
    with pytest.raises(LeftOutError, match="a model of playback judged under check-points"):
        judged({}, "check-points", [group()])


# Rows that leave models out of what is written

LISTED = pending(
    f"baselinedrift-own:left-out:check-points:tt/R/{NOR3}",
    f"baselinedrift-own:left-out:check-points:ss/R/{XOR2}",
    f"baselinedrift-own:left-out:playback:tt/R/{NOR3}/{GROUP}",
    f"baselinedrift-own:left-out:playback:tt/R/{INV}/A->Y/negative_unate/default/fall",
    "baselinedrift-own:unbuilt:rings",
    f"sample:liberty:{NOR3}/tt/present",
)


def test_listed_cells():
    assert leftout.listed_cells(LISTED, "tt", "R") == {NOR3}
    assert leftout.listed_cells(LISTED, "ss", "R") == {XOR2}
    assert leftout.listed_cells(LISTED, "tt", "L") == set()


def test_listed_groups():
    assert leftout.listed_groups(LISTED, "tt", "R", NOR3) == {GROUP}
    assert leftout.listed_groups(LISTED, "tt", "R", INV) == {"A->Y/negative_unate/default/fall"}
    assert leftout.listed_groups(LISTED, "ss", "R", NOR3) == set()


def test_check_points_row_naming_a_group_fails():
    rows = pending(f"baselinedrift-own:left-out:check-points:tt/R/{NOR3}/{GROUP}")
    with pytest.raises(LeftOutError, match="check-points row"):
        leftout.listed_cells(rows, "tt", "R")


def test_playback_row_naming_a_whole_cell_fails():
    rows = pending(f"baselinedrift-own:left-out:playback:tt/R/{NOR3}")
    with pytest.raises(LeftOutError, match="playback row"):
        leftout.listed_groups(rows, "tt", "R", NOR3)


def test_wrong_row_messages_name_what_the_row_holds():
    rows = pending(f"baselinedrift-own:left-out:check-points:tt/R/{NOR3}/{GROUP}")
    with pytest.raises(LeftOutError, match="names a timing group"):
        leftout.listed_cells(rows, "tt", "R")
    rows = pending(f"baselinedrift-own:left-out:playback:tt/R/{NOR3}")
    with pytest.raises(LeftOutError, match="names a whole cell"):
        leftout.listed_groups(rows, "tt", "R", NOR3)
