"""Tests of the INVx1 chain: the comparison, OpenSTA's script on hand-known tables, and its output checks."""

from pathlib import Path

import pytest

from baselinedrift import chain, decks
from baselinedrift.liberty import ArcModel, CellModel, PinModel, Table, header, read, write_library

SMALL = Path(__file__).parent / "cases" / "liberty" / "small.lib"
SLEWS = [5.0, 40.0]
LOADS = [0.5, 4.0]


# the comparison against ngspice

@pytest.mark.parametrize("sta, passed", [(109.99, True), (110.01, False), (90.01, True), (89.99, False)])
def test_comparison_just_inside_and_past_the_bound(sta, passed):
    result = chain.compare("rise", sta, 100.0)
    assert result.passed is passed
    assert result.error_pct == pytest.approx(sta - 100.0)
    assert result.allowed_pct == 10.0


def test_error_is_a_share_of_the_ngspice_delay():
    # 10 ps over 95 ps is 10.5 %, over 105 ps 9.5 %
    assert not chain.compare("fall", 105.0, 95.0).passed
    assert chain.compare("fall", 95.0, 105.0).passed


@pytest.mark.parametrize("ngspice", [0.0, -3.0])
def test_delay_that_is_not_positive_fails(ngspice):
    with pytest.raises(chain.ChainError, match="not positive"):
        chain.compare("rise", 50.0, ngspice)


# OpenSTA on a library whose tables are known by hand

def flat_cell(rise=10.0, fall=12.0, rise_transition=5.0, fall_transition=6.0, slope=0.0) -> CellModel:
    """An inverter whose delays are flat and whose transitions grow by `slope` per ps of input slew."""
    def table(value, grows=0.0):
        return Table(SLEWS, LOADS, [[value + grows * slew for _ in LOADS] for slew in SLEWS])

    tables = {"cell_rise": table(rise), "cell_fall": table(fall), "rise_transition": table(rise_transition, slope),
              "fall_transition": table(fall_transition, slope)}
    pins = [PinModel("A", "input", 0.5, 0.5, 0.45, max_transition=SLEWS[-1]),
            PinModel("Y", "output", function="!A", max_capacitance=LOADS[-1])]
    return CellModel("INVx1_ASAP7_75t_R", 0.04374, pins, [ArcModel("Y", "A", "negative_unate", None, tables)],
                     "grid_2x2", SLEWS, LOADS)


def library(tmp_path, model) -> Path:
    path = tmp_path / "flat.lib"
    write_library(path, "flat", header(read(SMALL), str(SMALL)), [model], ["chain test"])
    return path


def test_flat_tables_by_hand(tmp_path):
    # a rising input: four falling stage outputs at 12 ps and three rising at 10 ps, 78 ps; a falling
    # input 76 ps. The transitions are flat, so the second round agrees.
    timed = chain.run_sta(library(tmp_path, flat_cell()), "INVx1_ASAP7_75t_R", ["A"], ["Y"], tmp_path / "sta")
    assert timed.rise_launched == pytest.approx(78.0, abs=1e-4)
    assert timed.fall_launched == pytest.approx(76.0, abs=1e-4)
    assert (timed.output_rise, timed.output_fall) == pytest.approx((5.0, 6.0), abs=1e-4)
    assert (timed.input_rise, timed.input_fall) == pytest.approx((5.0, 6.0), abs=1e-4)
    assert timed.converged and timed.rounds == 2


def test_transition_that_does_not_settle_fails(tmp_path):
    # each stage doubles its input slew, so the input and output transitions never agree
    model = flat_cell(rise_transition=0.0, fall_transition=0.0, slope=2.0)
    with pytest.raises(chain.ChainError, match="did not agree within 0.1 ps in 5 rounds"):
        chain.run_sta(library(tmp_path, model), "INVx1_ASAP7_75t_R", ["A"], ["Y"], tmp_path / "sta")


def test_missing_library_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="no library"):
        chain.run_sta(tmp_path / "nokit.lib", "INVx1_ASAP7_75t_R", ["A"], ["Y"], tmp_path / "sta")


def test_library_without_the_cell_fails(tmp_path):
    model = flat_cell()
    model.name = "NOTINV_ASAP7_75t_R"
    with pytest.raises(chain.ChainError, match="OpenSTA"):
        chain.run_sta(library(tmp_path, model), "INVx1_ASAP7_75t_R", ["A"], ["Y"], tmp_path / "sta")


# OpenSTA's output

GOOD = ("chain converged 1 rounds 2 input_rise 8.35 input_fall 6.93 output_rise 8.350943 output_fall 6.928864 "
        "rise_launched 51.24 fall_launched 51.43")


def test_result_line_is_read():
    timed = chain.parse_sta("some header\n" + GOOD + "\n")
    assert (timed.rise_launched, timed.fall_launched, timed.rounds) == (51.24, 51.43, 2)


@pytest.mark.parametrize("text, message", [
    ("", "0 chain lines"),
    (GOOD.replace("51.43", "fast"), "garbled"),
    (GOOD + "\n" + GOOD, "2 chain lines"),
    ("Warning: flat.lib line 3, unknown attribute\n" + GOOD, "Warning"),
    (GOOD.replace("converged 1", "converged 0"), "did not agree"),
])
def test_missing_garbled_or_warned_output_fails(text, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.parse_sta(text)


def test_tcl_template_fields_are_all_filled():
    text = decks.tcl_template("chain").substitute(stages=7, cell="INV", liberty="a.lib", verilog="a.v", slew=20,
                                                  tolerance=0.1, rounds=5)
    assert "@" not in text
    with pytest.raises(KeyError):
        decks.tcl_template("chain").substitute(stages=7)


def test_verilog_chain():
    text = chain.verilog("INVx1_ASAP7_75t_R", ["A"], ["Y"])
    assert "INVx1_ASAP7_75t_R x1 (.A(in), .Y(n1));" in text
    assert "INVx1_ASAP7_75t_R x7 (.A(n6), .Y(out));" in text
    assert "INVx1_ASAP7_75t_R x8 (.A(out), .Y(tail));" in text
    assert text.count("INVx1_ASAP7_75t_R x") == 8


# the ngspice deck

def chain_job(tmp_path, order=("VSS", "VDD", "A", "Y")):
    import os
    from baselinedrift import arcs, measure
    kit = Path(os.environ["PDK_ROOT"]) / "asap7"
    shape = arcs.Shape((0.0, 0.5, 1.0), (0.0, 0.5, 1.0))
    values = {f"{kind}_threshold_pct_{edge}": 50.0 for kind in ("input", "output") for edge in ("rise", "fall")}
    values.update({f"slew_{level}_threshold_pct_{edge}": percent for level, percent in (("lower", 10.0), ("upper", 90.0))
                   for edge in ("rise", "fall")})
    setting = arcs.Setting("tt", "R", 0.7, 25.0, kit / "models/ngspice/7nm_TT.pm", kit / "models/osdi/bsimcmg.osdi",
                           shape, measure.Thresholds.from_percent(values, 1.0), 0.01, 500)
    netlist = tmp_path / "INV.sp"
    netlist.write_text("* no cell\n")
    return chain.ChainJob("case/chain", setting, "INV", netlist, list(order), ["A"], ["Y"])


def test_deck_wires_two_shaping_seven_timed_and_two_loading_stages(tmp_path):
    text = chain_job(tmp_path).circuit()
    stages = [line for line in text.splitlines() if line.startswith("X")]
    assert stages[0] == "Xm1 vss vdd m2 m1 INV"
    assert stages[1] == "Xn0 vss vdd m1 n0 INV"
    assert stages[-1] == "Xn9 vss vdd n8 n9 INV"
    assert len(stages) == 11
    assert "Vsource m2 0 pwl(" in text


def test_deck_follows_the_port_order(tmp_path):
    text = chain_job(tmp_path, ("A", "VDD", "Y", "VSS")).circuit()
    assert "Xn1 n0 vdd n1 vss INV" in text


def test_port_of_no_known_kind_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="port EN is neither supply, input nor output"):
        chain_job(tmp_path, ("VSS", "VDD", "A", "EN", "Y")).circuit()
