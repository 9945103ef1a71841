import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from baselinedrift import proof
from baselinedrift.proof import Pair, ProofError, SweepJob

CASES = Path(__file__).parent / "cases" / "proof"
MODELS = Path(os.environ["PDK_ROOT"]) / "asap7" / "models"
KIT_TT = MODELS / "ngspice" / "7nm_TT.pm"
OSDI = MODELS / "osdi" / "bsimcmg.osdi"
TT_SUPPLY = 0.7
TT_TEMPERATURE = 25.0
TEN_YEARS = 36.14e-3

SWING = 1.3 * 0.0257          # V per e-fold below threshold
MILLIVOLT = 1e-3


# Synthetic curves

def exponential_then_linear(vgs, threshold=0.25, leakage=1e-11):
    """Exponential below the threshold, then linear with the same value and slope."""
    vgs = np.asarray(vgs, dtype=float)
    at_threshold = leakage * math.exp(threshold / SWING)
    below = leakage * np.exp(np.minimum(vgs, threshold) / SWING)
    above = at_threshold * (1 + (vgs - threshold) / SWING)
    return np.where(vgs < threshold, below, above)


def sweep(top, step=MILLIVOLT):
    return np.arange(round(top / step) + 1) * step


@pytest.mark.parametrize("shift", [36.1e-3, -36.1e-3])
def test_offsets_recover_a_known_shift_in_both_directions(shift):
    vgs = sweep(TT_SUPPLY + abs(shift) + 2e-3)
    kit = exponential_then_linear(vgs)
    aged = exponential_then_linear(vgs - shift)

    found = proof.offsets(vgs, kit, aged, TT_SUPPLY)
    assert len(found) == 13
    assert all(abs(offset - shift) < 1e-6 for _, offset in found)

    # off current from the leakier curve and top from the weaker one, whichever that is
    off = max(kit[0], aged[0])
    on = min(np.interp(TT_SUPPLY, vgs, kit), np.interp(TT_SUPPLY, vgs, aged))
    currents = [current for current, _ in found]
    assert currents[0] == pytest.approx(10 * off, rel=1e-12)
    assert currents[-1] == pytest.approx(on / 2, rel=1e-9)
    assert all(later > earlier for earlier, later in zip(currents, currents[1:]))
    assert currents[1] / currents[0] == pytest.approx((on / 20 / off) ** (1 / 12), rel=1e-9)


def test_offsets_pick_currents_inside_the_common_range():
    # SS-like: half the kit's on current at 0.492 V, so a 150 mV shift never reaches it (design review R7)
    supply = 0.63
    shift = 0.15
    vgs = sweep(supply)
    kit = exponential_then_linear(vgs, threshold=0.39)
    aged = exponential_then_linear(vgs - shift, threshold=0.39)
    assert aged.max() < kit[-1] / 2

    found = proof.offsets(vgs, kit, aged, supply)
    assert found[-1][0] == pytest.approx(aged[-1] / 2, rel=1e-12)
    assert all(abs(offset - shift) < 1e-6 for _, offset in found)


def test_offsets_interpolate_off_the_grid_and_in_the_last_interval():
    # log-linear pieces of unequal slope on an uneven grid, the aged curve tripling over its last interval
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.01, 0.03, 24)
    vgs = np.concatenate([[0.0], np.cumsum(steps)])
    supply = float(vgs[-1])
    kit = 1e-11 * np.exp(np.concatenate([[0.0], np.cumsum(generator.uniform(0.6, 1.4, 24))]))
    rises = generator.uniform(0.5, 1.2, 24)
    rises[-1] = math.log(3)
    aged = 1e-11 * np.exp(np.concatenate([[0.0], np.cumsum(rises)]))

    found = proof.offsets(vgs, kit, aged, supply)
    levels = np.log([current for current, _ in found])
    kit_vgs = np.interp(levels, np.log(kit), vgs)
    aged_vgs = np.interp(levels, np.log(aged), vgs)
    assert [offset for _, offset in found] == pytest.approx(aged_vgs - kit_vgs, abs=1e-12)

    assert aged[-2] < found[-1][0] < aged[-1]
    assert not set(np.round(levels, 12)) & set(np.round(np.log(np.concatenate([kit, aged])), 12))
    assert not set(np.round(np.concatenate([kit_vgs, aged_vgs]), 12)) & set(np.round(vgs, 12))


def test_offsets_of_a_single_exponential_are_exact_on_a_coarse_grid():
    vgs = sweep(0.4, step=0.02)
    kit = 1e-12 * np.exp(vgs / 0.03)
    aged = 1e-12 * np.exp((vgs - 0.013) / 0.03)
    found = proof.offsets(vgs, kit, aged, 0.4)
    assert [offset for _, offset in found] == pytest.approx([0.013] * 13, abs=1e-12)


def garbled_cases():
    vgs = sweep(0.8)
    kit = exponential_then_linear(vgs)
    aged = exponential_then_linear(vgs - 0.02)
    repeated = vgs.copy()
    repeated[300] = repeated[299]
    falling = vgs[::-1].copy()
    negative = aged.copy()
    negative[400] = -negative[400]
    zero = aged.copy()
    zero[0] = 0.0
    missing = aged.copy()
    missing[10] = np.nan
    dipping = aged.copy()
    dipping[500] = aged[300]
    coarse = sweep(0.8, step=0.1)
    return {
        "unequal lengths": (vgs, kit, aged[:-1], TT_SUPPLY, "shape"),
        "repeated vgs": (repeated, kit, aged, TT_SUPPLY, "does not rise"),
        "falling vgs": (falling, kit, aged, TT_SUPPLY, "does not rise"),
        "negative current": (vgs, kit, negative, TT_SUPPLY, "positive current"),
        "zero current": (vgs, kit, zero, TT_SUPPLY, "positive current"),
        "nan current": (vgs, kit, missing, TT_SUPPLY, "not finite"),
        "supply beyond the sweep": (vgs, kit, aged, 0.9, "does not hold"),
        "no common range": (vgs, kit, np.full(len(vgs), 1e-3), TT_SUPPLY, "no common range"),
        "too few points in common": (coarse, exponential_then_linear(coarse),
                                     exponential_then_linear(coarse - 0.02), TT_SUPPLY, "too few"),
        "a curve that dips": (vgs, kit, dipping, TT_SUPPLY, "exactly one rising crossing"),
    }


@pytest.mark.parametrize("case", sorted(garbled_cases()))
def test_offsets_fail_on_garbled_curves(case):
    vgs, kit, aged, supply, message = garbled_cases()[case]
    with pytest.raises(ProofError, match=message):
        proof.offsets(vgs, kit, aged, supply)


# judge

def flat(value, worst=None, first=True):
    values = [value] * 12
    values.insert(0 if first else 12, value if worst is None else worst)
    return [(1e-9 * (index + 1), offset) for index, offset in enumerate(values)]


@pytest.mark.parametrize("requested, offset, passed", [
    (10e-3, 10.19e-3, True), (10e-3, 10.21e-3, False), (10e-3, 9.81e-3, True), (10e-3, 9.79e-3, False),
    (50e-3, 50.49e-3, True), (50e-3, 50.51e-3, False), (50e-3, 49.51e-3, True), (50e-3, 49.49e-3, False),
])
def test_judge_pmos_bound_is_the_larger_of_0_2_mv_and_1_percent(requested, offset, passed):
    result, worst = proof.judge(flat(requested, offset), requested, "pmos")
    assert result is passed
    assert worst == pytest.approx(abs(offset - requested), abs=1e-15)


@pytest.mark.parametrize("offset, passed", [(0.19e-3, True), (0.21e-3, False), (-0.19e-3, True), (-0.21e-3, False)])
def test_judge_nmos_bound_is_0_2_mv_around_zero(offset, passed):
    result, worst = proof.judge(flat(0.0, offset), 36.1e-3, "nmos")
    assert result is passed
    assert worst == pytest.approx(abs(offset), abs=1e-15)


@pytest.mark.parametrize("first", [True, False])
def test_judge_finds_the_worst_offset_first_or_last(first):
    result, worst = proof.judge(flat(10.05e-3, 10.3e-3, first), 10e-3, "pmos")
    assert not result
    assert worst == pytest.approx(0.3e-3, abs=1e-15)


def test_judge_refuses_nothing_to_judge_and_unknown_devices():
    with pytest.raises(ProofError, match="no offsets"):
        proof.judge([], 10e-3, "pmos")
    with pytest.raises(ProofError, match="neither"):
        proof.judge(flat(10e-3), 10e-3, "nokit")
    with pytest.raises(ProofError, match="not finite"):
        proof.judge(flat(10e-3, math.nan), 10e-3, "pmos")


# Names

def case(name):
    return (CASES / name).read_text()


def test_instance_models_reads_wrapped_cards_and_skips_comments():
    assert proof.instance_models(case("fresh.sp")) == [
        ("NM0", "nmos_rvt"), ("NM1", "nmos_rvt"), ("NM2", "pmos_rvt"), ("NM3", "pmos_rvt")]


def test_instance_models_refuses_a_card_without_a_model():
    with pytest.raises(ProofError, match="NM9"):
        proof.instance_models("NM9 d g s L=2e-08 nfin=1\n")


def test_defined_models_keeps_inner_comments_and_drops_trailing_ones():
    blocks = proof.defined_models(case("aged.sp"))
    assert list(blocks) == ["pmos_rvt_a10y"]
    lines = blocks["pmos_rvt_a10y"].splitlines()
    assert lines[0] == ".model pmos_rvt_a10y bsimcmg_va type = -1"
    assert lines[1].startswith("****") and lines[-1].startswith("+phig")


def test_defined_models_reads_every_kit_card():
    blocks = proof.defined_models(KIT_TT.read_text())
    assert sorted(blocks) == sorted(f"{device}_{flavour}" for device in ("nmos", "pmos")
                                    for flavour in ("rvt", "lvt", "slvt", "sram"))
    assert "phig    = 4.8108" in blocks["pmos_rvt"]
    assert "pmos_slvt" not in blocks["pmos_rvt"] and blocks["pmos_rvt"].rstrip().endswith("igt     = 2.5")


def test_defined_models_refuses_a_card_defined_twice():
    with pytest.raises(ProofError, match="twice"):
        proof.defined_models(case("aged.sp") + case("aged.sp"))


@pytest.mark.parametrize("name, age", [("fresh.sp", None), ("aged.sp", "a10y")])
def test_correct_netlists_pass_the_name_check(name, age):
    assert proof.name_problems(case(name), name, age) == []


@pytest.mark.parametrize("name, age, expected", [
    ("aged_keeps_kit_card.sp", "a10y", ["NM3 names pmos_rvt, but a pMOS of an aged netlist"]),
    ("fresh_names_shifted.sp", None, ["NM2 names pmos_rvt_a10y, but a pMOS of a fresh netlist"]),
    ("nmos_shifted_name.sp", "a10y", ["NM1 names nmos_rvt_a10y, but an nMOS must name a kit card"]),
    ("aged_without_model.sp", "a10y", ["NM2 names pmos_rvt_a10y, whose .model the file does not define",
                                       "NM3 names pmos_rvt_a10y, whose .model the file does not define"]),
    ("aged.sp", "a1y", ["defines .model pmos_rvt_a10y, which is not a shifted pMOS card of age a1y",
                        "NM2 names pmos_rvt_a10y, but a pMOS of an aged netlist",
                        "NM3 names pmos_rvt_a10y, but a pMOS of an aged netlist"]),
    ("aged.sp", None, ["a fresh netlist defines .model pmos_rvt_a10y",
                       "NM2 names pmos_rvt_a10y, but a pMOS of a fresh netlist",
                       "NM3 names pmos_rvt_a10y, but a pMOS of a fresh netlist"]),
])
def test_wrong_names_fail_naming_the_file_instance_and_model(name, age, expected):
    problems = proof.name_problems(case(name), f"build/netlist/x/{name}", age)
    assert len(problems) == len(expected)
    for problem, text in zip(problems, expected):
        assert problem.startswith(f"build/netlist/x/{name}: ")
        assert text in problem


def test_name_check_fails_a_netlist_without_transistors_or_with_a_garbled_one():
    assert proof.name_problems(".subckt EMPTY A\n.ends\n", "empty.sp", None) == ["empty.sp: holds no transistor instance"]
    with pytest.raises(ProofError, match="garbled.sp"):
        proof.name_problems("NM0 d g s\n", "garbled.sp", None)
    with pytest.raises(ProofError, match="age"):
        proof.name_problems(case("aged.sp"), "aged.sp", "10y")


# ngspice

def shifted(block, name, delta):
    """The card under a new name with phig lowered by delta."""
    text, count = re.subn(r"(\bphig\s*=\s*)(\S+)", lambda match: f"{match.group(1)}{float(match.group(2)) - delta!r}",
                          block)
    assert count == 1
    return re.sub(r"^\.model\s+\S+", f".model {name}", text)


def kit_block(name):
    return proof.defined_models(KIT_TT.read_text())[name]


def run(job, cache_dir):
    results = proof.spice.run_jobs([job], workers=1, cache_dir=cache_dir, digest="proof test",
                                   report=lambda line: None)
    return job.curves(results[job.name])


def test_sweep_proves_a_lowered_phig_and_fails_a_raised_one_or_a_shifted_nmos(tmp_path):
    pairs = [
        Pair("pmos", "pmos_rvt_a10y", "pmos_rvt", shifted(kit_block("pmos_rvt"), "pmos_rvt_a10y", TEN_YEARS), ["a"]),
        Pair("pmos", "pmos_rvt_a10y", "pmos_rvt", shifted(kit_block("pmos_rvt"), "pmos_rvt_a10y", -TEN_YEARS), ["b"]),
        Pair("nmos", "nmos_rvt", "nmos_rvt", shifted(kit_block("nmos_rvt"), "nmos_rvt", TEN_YEARS), ["c"]),
    ]
    job = SweepJob("proof/test", "tt_a10y", KIT_TT, OSDI, TT_SUPPLY, TT_TEMPERATURE, pairs, TEN_YEARS)
    assert job.vgs[-1] == pytest.approx(0.737)
    curves = run(job, tmp_path / "cache")

    bound = 0.01 * TEN_YEARS
    for drain in proof.DRAINS:
        lowered = proof.offsets(job.vgs, *curves[(0, drain)], TT_SUPPLY)
        assert len(lowered) == 13
        assert all(abs(offset - TEN_YEARS) <= bound for _, offset in lowered), drain
        assert proof.judge(lowered, TEN_YEARS, "pmos")[0]

        raised = proof.offsets(job.vgs, *curves[(1, drain)], TT_SUPPLY)
        assert all(offset < 0 for _, offset in raised)
        assert not proof.judge(raised, TEN_YEARS, "pmos")[0]

        nmos = proof.offsets(job.vgs, *curves[(2, drain)], TT_SUPPLY)
        passed, worst = proof.judge(nmos, TEN_YEARS, "nmos")
        assert not passed and worst > 0.03


def test_sweep_measure_refuses_a_short_sweep():
    pair = Pair("nmos", "nmos_rvt", "nmos_rvt", kit_block("nmos_rvt"), ["a"])
    job = SweepJob("proof/short", "tt", KIT_TT, OSDI, TT_SUPPLY, TT_TEMPERATURE, [pair], 0.0)
    vectors = {name: np.full(len(job.vgs) - 1, -1e-9) for name in job.points[0].vectors}
    vectors["v(gate)"] = job.vgs[:-1]
    with pytest.raises(ProofError, match="sweep holds 700 points"):
        job.measure(job.points[0], vectors)


# The whole proof

def aged_netlist(folder, name, keep_kit_card=False):
    text = case("aged_without_model.sp")
    if keep_kit_card:
        text = text.replace("+ VDD pmos_rvt_a10y", "+ VDD pmos_rvt")
    path = folder / name
    path.write_text(text + "\n" + shifted(kit_block("pmos_rvt"), "pmos_rvt_a10y", TEN_YEARS))
    return path


def prove(tmp_path, corner, netlists, requested):
    out = tmp_path / "proof" / f"{corner}.txt"
    passed = proof.prove(corner, netlists, KIT_TT, OSDI, TT_SUPPLY, TT_TEMPERATURE, requested,
                         TEN_YEARS, out, tmp_path / "cache", 1)
    return passed, out.read_text().splitlines()


def test_prove_passes_a_correct_aged_corner_and_writes_the_offsets(tmp_path, capsys):
    netlist = aged_netlist(tmp_path, "NAND2.sp")
    passed, lines = prove(tmp_path, "tt_a10y", [netlist], TEN_YEARS)
    assert passed
    assert lines[0] == "* baselinedrift shift proof tt_a10y"
    assert lines[-1].startswith("pass shift proof tt_a10y: 2 cards, 0 failures, worst deviation ")

    tables = [index for index, line in enumerate(lines) if ", |Vds| " in line]
    assert len(tables) == 4
    for index in tables:
        rows = lines[index + 2:index + 15]
        assert len(rows) == 13 and all(len(row.split()) == 2 for row in rows)
    verdicts = [line for line in lines if line.startswith("pass ") and "worst deviation" in line]
    assert [line.split()[1] for line in verdicts] == ["nmos_rvt", "pmos_rvt_a10y", "shift"]
    worst = [float(re.search(r"worst deviation ([\d.]+) mV", line).group(1)) for line in verdicts]
    assert worst[2] == max(worst[:2])

    printed = capsys.readouterr().out.splitlines()
    assert printed == [line for line in lines if line.startswith(("pass ", "FAIL "))]


def test_prove_fails_an_aged_netlist_that_keeps_the_kit_card(tmp_path):
    good = aged_netlist(tmp_path, "NAND2.sp")
    kept = aged_netlist(tmp_path, "NAND2_kept.sp", keep_kit_card=True)
    passed, lines = prove(tmp_path, "tt_a10y", [good, kept], TEN_YEARS)
    assert not passed
    assert any(f"{kept}: NM3 names pmos_rvt, but a pMOS of an aged netlist" in line for line in lines)
    assert any(line.startswith("FAIL pmos_rvt against pmos_rvt") for line in lines)
    assert any(line.startswith("pass pmos_rvt_a10y against pmos_rvt") for line in lines)
    assert lines[-1].startswith("FAIL shift proof tt_a10y: 3 cards, 2 failures")


def test_prove_passes_a_fresh_corner(tmp_path):
    passed, lines = prove(tmp_path, "tt", [CASES / "fresh.sp"], None)
    assert passed
    assert lines[-1].startswith("pass shift proof tt: 2 cards, 0 failures, worst deviation 0.0000 mV")


def test_prove_fails_when_the_sweep_cannot_run_or_nothing_is_given(tmp_path):
    out = tmp_path / "proof" / "tt.txt"
    assert not proof.prove("tt", [CASES / "fresh.sp"], KIT_TT, tmp_path / "missing.osdi", TT_SUPPLY,
                           TT_TEMPERATURE, None, TEN_YEARS, out, tmp_path / "cache", 1)
    assert "the Id-Vgs sweep failed" in out.read_text()

    assert not proof.prove("tt", [], KIT_TT, OSDI, TT_SUPPLY, TT_TEMPERATURE, None, TEN_YEARS, out,
                           tmp_path / "cache", 1)
    assert "no netlists" in out.read_text()

    assert not proof.prove("tt", [tmp_path / "absent.sp"], KIT_TT, OSDI, TT_SUPPLY, TT_TEMPERATURE, None,
                           TEN_YEARS, out, tmp_path / "cache", 1)
    assert "absent.sp: cannot be checked" in out.read_text()


@pytest.mark.parametrize("corner, requested, largest, message", [
    ("tt_a10y", None, TEN_YEARS, "disagree"),
    ("tt", TEN_YEARS, TEN_YEARS, "disagree"),
    ("nokit", None, TEN_YEARS, "not tt, ff or ss"),
    ("tt_a10y", TEN_YEARS, 0.03, "below the requested"),
    ("tt_a10y", -TEN_YEARS, TEN_YEARS, "not positive"),
])
def test_prove_refuses_inconsistent_arguments(tmp_path, corner, requested, largest, message):
    with pytest.raises(ProofError, match=message):
        proof.prove(corner, [CASES / "fresh.sp"], KIT_TT, OSDI, TT_SUPPLY, TT_TEMPERATURE, requested, largest,
                    tmp_path / "out.txt", tmp_path / "cache", 1)


def test_sweep_at_the_largest_allowed_shift_at_ss(tmp_path):
    # design review R7: at SS, 99.88 mV (69.1 mV after a year, ten years) must still prove
    kit_ss = KIT_TT.with_name("7nm_SS.pm")
    largest = 69.1e-3 * 10 ** 0.16
    block = proof.defined_models(kit_ss.read_text())["pmos_rvt"]
    pair = Pair("pmos", "pmos_rvt_a10y", "pmos_rvt", shifted(block, "pmos_rvt_a10y", largest), ["a"])
    job = SweepJob("proof/ss", "ss_a10y", kit_ss, OSDI, 0.63, 100.0, [pair], largest)
    curves = run(job, tmp_path / "cache")
    for drain in proof.DRAINS:
        found = proof.offsets(job.vgs, *curves[(0, drain)], 0.63)
        assert len(found) == 13
        assert proof.judge(found, largest, "pmos")[0], drain
