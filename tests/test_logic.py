import itertools
import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from baselinedrift import kit as kits, liberty, logic, netlist, spice


def table(inputs, function):
    return {vector: {"Y": int(bool(function(*vector)))}
            for vector in itertools.product((0, 1), repeat=len(inputs))}


XOR = (["A", "B"], lambda a, b: a ^ b)
NOR3 = (["C", "B", "A"], lambda c, b, a: not (a or b or c))


def shipped_cell(name, corner="tt", family="SIMPLE", date="211120"):
    path = (Path(os.environ["FLOW_HOME"]) / "platforms/asap7/lib/NLDM"
            / f"asap7sc7p5t_{family}_RVT_{corner.upper()}_nldm_{date}.lib.gz")
    body = liberty.cell_text(kits.read_text(path), name)
    return liberty.cell(liberty.parse("library (cut) {\n" + body + "\n}\n", str(path)), name, str(path))


def test_levels_just_past_each_limit():
    assert logic.level(0.9001, "case") == 1
    assert logic.level(0.0999, "case") == 0
    for fraction in (0.8999, 0.9, 0.1, 0.1001, 0.5):
        with pytest.raises(logic.LogicError, match="between the 10% and 90% levels"):
            logic.level(fraction, "case")


def test_truth_table_needs_every_vector():
    levels = {(0,): {"Y": 0.99}}
    with pytest.raises(logic.LogicError, match=r"\(1,\)"):
        logic.truth_table(["A"], ["Y"], levels, "INVx1")
    levels[(1,)] = {"Z": 0.0}
    with pytest.raises(logic.LogicError, match="no level of Y"):
        logic.truth_table(["A"], ["Y"], levels, "INVx1")


def test_xor_arcs():
    inputs, function = XOR
    states = logic.sensitising_states(inputs, "Y", table(inputs, function))
    arcs = logic.arcs(inputs, states)
    for pin in inputs:
        own = [arc for arc in arcs if arc.related_pin == pin]
        state_arcs = [arc for arc in own if arc.when is not None]
        defaults = [arc for arc in own if arc.when is None]
        assert sorted(arc.timing_sense for arc in state_arcs) == ["negative_unate", "positive_unate"]
        assert [arc.timing_sense for arc in defaults] == ["non_unate"]
        assert len(defaults[0].states) == 2
    senses = {(arc.related_pin, arc.when): arc.timing_sense for arc in arcs}
    assert senses[("A", "!B")] == "positive_unate" and senses[("A", "B")] == "negative_unate"


def test_nor3_has_default_arcs_only():
    inputs, function = NOR3
    states = logic.sensitising_states(inputs, "Y", table(inputs, function))
    arcs = logic.arcs(inputs, states)
    assert len(states) == 3
    assert [(arc.related_pin, arc.when, arc.timing_sense) for arc in arcs] == [
        ("C", None, "negative_unate"), ("B", None, "negative_unate"), ("A", None, "negative_unate")]


def test_state_and_group_counts_of_the_wide_cells():
    aoi = (["A1", "A2", "B2", "B1", "C1", "C2"],
           lambda a1, a2, b2, b1, c1, c2: not ((a1 and a2) or (b1 and b2) or (c1 and c2)))
    oai = (["A3", "A2", "A1", "B"], lambda a3, a2, a1, b: not ((a1 or a2 or a3) and b))
    majority = (["A", "B", "C"], lambda a, b, c: a + b + c >= 2)
    for (inputs, function), states_expected, when_expected, default_expected in (
            (aoi, 54, 54, 6), (oai, 10, 7, 4), (majority, 6, 6, 3)):
        states = logic.sensitising_states(inputs, "Y", table(inputs, function))
        arcs = logic.arcs(inputs, states)
        assert len(states) == states_expected
        assert sum(arc.when is not None for arc in arcs) == when_expected
        assert sum(arc.when is None for arc in arcs) == default_expected


def test_function_strings_match_their_tables():
    cases = [XOR, NOR3, (["A"], lambda a: not a), (["A"], lambda a: a),
             (["A", "B", "C"], lambda a, b, c: a + b + c >= 2)]
    for inputs, function in cases:
        bits = table(inputs, function)
        text = logic.function(inputs, "Y", bits)
        expression = liberty.expression(text)
        for vector, row in bits.items():
            assert expression.evaluate(dict(zip(inputs, map(bool, vector)))) == bool(row["Y"]), text
    assert logic.function(*NOR3[:1], "Y", table(*NOR3)) == "!(A + B + C)"


def test_when_strings():
    state = logic.State("A", "Y", (("C", 0), ("B", 1)), "negative_unate")
    assert state.when() == "(B * !C)"
    assert logic.State("A", "Y", (("B", 0),), "positive_unate").when() == "!B"
    assert logic.State("A", "Y", (), "negative_unate").when() is None


def test_compare_nor3_with_the_shipped_cell():
    inputs, function = NOR3
    bits = table(inputs, function)
    states = logic.sensitising_states(inputs, "Y", bits)
    shipped = shipped_cell("NOR3x1_ASAP7_75t_R")
    assert logic.compare("NOR3x1", inputs, ["Y"], bits, logic.arcs(inputs, states), shipped) == []


def test_compare_reports_function_and_arc_differences():
    inputs, function = NOR3
    wrong = table(inputs, lambda c, b, a: not (a or b))
    states = logic.sensitising_states(inputs, "Y", wrong)
    lines = logic.compare("NOR3x1", inputs, ["Y"], wrong, logic.arcs(inputs, states),
                          shipped_cell("NOR3x1_ASAP7_75t_R"))
    assert any("function of Y differs" in line for line in lines)
    assert any("shipped only: C->Y negative_unate default" in line for line in lines)


def test_xor_at_tt_ships_no_default_arc():
    inputs, function = XOR
    bits = table(inputs, function)
    arcs = logic.arcs(inputs, logic.sensitising_states(inputs, "Y", bits))
    lines = logic.compare("XOR2xp5", inputs, ["Y"], bits, arcs, shipped_cell("XOR2xp5_ASAP7_75t_R"))
    assert sorted(lines) == ["XOR2xp5: derived only: A->Y non_unate default",
                             "XOR2xp5: derived only: B->Y non_unate default"]


def test_reference_arcs_of_nor3():
    inputs, function = NOR3
    states = logic.sensitising_states(inputs, "Y", table(inputs, function))
    shipped = shipped_cell("NOR3x1_ASAP7_75t_R")
    for arc in logic.arcs(inputs, states):
        reference = logic.reference(arc, shipped)
        assert reference.description == f"{arc.related_pin}->Y negative_unate default"
        assert reference.arcs[0].related_pin == arc.related_pin


def test_reference_arcs_of_xor():
    inputs, function = XOR
    states = logic.sensitising_states(inputs, "Y", table(inputs, function))
    arcs = logic.arcs(inputs, states)
    tt = shipped_cell("XOR2xp5_ASAP7_75t_R")
    ff = shipped_cell("XOR2xp5_ASAP7_75t_R", corner="ff")
    state_arc = next(arc for arc in arcs if arc.related_pin == "A" and arc.when == "!B")
    assert logic.reference(state_arc, tt).description == "A->Y positive_unate when !B"

    default = next(arc for arc in arcs if arc.related_pin == "A" and arc.when is None)
    assert logic.reference(default, ff).description == "A->Y non_unate default"
    slowest = logic.reference(default, tt)
    assert slowest.description.startswith("slowest of ")
    assert len(slowest.arcs) == 2


def test_no_reference_fails():
    state = logic.State("A", "Y", (("B", 1),), "negative_unate")
    shipped = liberty.Cell("nokit_cell", 1.0, ["A", "B"], {"Y": "A"}, {}, [])
    with pytest.raises(logic.LogicError, match="no shipped arc"):
        logic.state_reference(state, shipped)


def logic_job():
    setting = SimpleNamespace(model_card=Path("card.pm"), osdi=Path("bsimcmg.osdi"), vdd=0.7,
                              settle_tolerance=0.01, corner="tt", flavour="R", temperature=25.0)
    ports = netlist.Ports(["VSS", "VDD", "A", "Y"], ["A"], ["Y"])
    return logic.LogicJob("tt/R/INVx1/logic", setting, "INVx1_ASAP7_75t_R", Path("INVx1.sp"), ports)


def test_logic_job_reads_a_settled_output():
    job = logic_job()
    time = np.linspace(0, 1e-9, 101)
    flat = np.full_like(time, 0.69)
    assert job.measure(job.points[0], {"time": time, "v(y)": flat}) == {"Y": pytest.approx(0.69 / 0.7)}


def test_logic_job_refuses_a_moving_output_and_widens_the_run():
    job = logic_job()
    time = np.linspace(0, 1e-9, 101)
    # 7.1 mV over the last fifth is just past 1% of 0.7 V, 6.9 mV just inside
    for drift, settled in ((0.0071, False), (0.0069, True)):
        trace = np.where(time < 0.8e-9, 0.0, drift * (time - 0.8e-9) / 0.2e-9)
        if settled:
            job.measure(job.points[0], {"time": time, "v(y)": trace})
        else:
            with pytest.raises(spice.Unsettled):
                job.measure(job.points[0], {"time": time, "v(y)": trace})
    wider = job.retry(job.points[1])
    assert wider.stop == 2 * job.points[1].stop and wider.attempt == 1
    assert wider.params == {"level_a": 1.0} and wider.analysis[0].endswith(" uic")
