"""Tests of the chains: the comparison, OpenSTA's script on hand-known tables, and its output checks."""

import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from baselinedrift import chain, cli, decks, report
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


# the chain's pin and ties

FUNCTIONS = {"INVx1": (["A"], "!A"), "NAND2xp5": (["A", "B"], "!A + !B"), "NOR3x1": (["C", "B", "A"], "!(A + B + C)"),
             "XOR2xp5": (["A", "B"], "(!A * B) + (A * !B)")}


def check(one: chain.Chain, function: str | None = None) -> None:
    inputs, written = FUNCTIONS[one.cell]
    chain.check(one, inputs, "Y", function or written)


@pytest.mark.parametrize("one", chain.STANDARD, ids=lambda one: one.name)
def test_standard_chains_invert_through_their_pins(one):
    check(one)


def test_standard_chains():
    assert [(one.cell, one.pin, dict(one.ties)) for one in chain.STANDARD] == [
        ("INVx1", "A", {}), ("NAND2xp5", "B", {"A": 1}), ("NOR3x1", "A", {"B": 0, "C": 0})]


def test_ties_are_kept_in_pin_order():
    assert chain.Chain("NOR3x1", "A", {"C": 0, "B": 0}) == chain.STANDARD[2]
    assert chain.STANDARD[2].name == "NOR3x1_A_B=0_C=0"
    assert chain.STANDARD[2].label() == "NOR3x1 through A with B=0 C=0"


def test_xor_inverts_with_the_side_input_high():
    check(chain.Chain("XOR2xp5", "A", {"B": 1}))


@pytest.mark.parametrize("one, message", [
    (chain.Chain("NAND2xp5", "B", {"A": 0}), r"NAND2xp5 through B with A=0: Y = !A \+ !B does not follow B"),
    (chain.Chain("NOR3x1", "A", {"B": 1, "C": 0}), "NOR3x1 through A with B=1 C=0: .* does not follow A"),
    (chain.Chain("XOR2xp5", "A", {"B": 0}), "XOR2xp5 through A with B=0: .* follows A without inverting it"),
])
def test_tie_that_leaves_the_pin_insensitive_or_not_inverting_fails(one, message):
    with pytest.raises(chain.ChainError, match=message):
        check(one)


def test_tie_on_a_pin_the_cell_lacks_fails():
    with pytest.raises(chain.ChainError, match="NAND2xp5 through B with A=1 C=0: ties C, which the cell lacks"):
        check(chain.Chain("NAND2xp5", "B", {"A": 1, "C": 0}))


def test_untied_side_input_fails():
    with pytest.raises(chain.ChainError, match="NOR3x1 through A with B=0: side input C is not tied"):
        check(chain.Chain("NOR3x1", "A", {"B": 0}))
    with pytest.raises(chain.ChainError, match="NAND2xp5 through B: side input A is not tied"):
        check(chain.Chain("NAND2xp5", "B"))


def test_pin_the_cell_lacks_fails():
    with pytest.raises(chain.ChainError, match="INVx1 through B: the cell has no input B"):
        check(chain.Chain("INVx1", "B"))


def test_function_of_another_input_fails():
    with pytest.raises(chain.ChainError, match="names D, not an input of the cell"):
        check(chain.STANDARD[1], "!(A * D)")


def test_message_names_the_full_cell():
    with pytest.raises(chain.ChainError, match="tt/R/NAND2xp5_ASAP7_75t_R through B with A=0:"):
        chain.check(chain.Chain("NAND2xp5", "B", {"A": 0}), ["A", "B"], "Y", "!A + !B", "tt/R/NAND2xp5_ASAP7_75t_R")


@pytest.mark.parametrize("ties, message", [
    ({"A": 2}, "tie A=2 is not 0 or 1"),
    ({"A": "1"}, "tie A='1' is not 0 or 1"),
    ({"A": True}, "tie A=True is not 0 or 1"),
    ({"A": 1, "B": 0}, "pin B is tied as well"),
])
def test_garbled_tie_fails(ties, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.Chain("NAND2xp5", "B", ties)


# the command's choice of chains

def test_no_option_selects_the_standard_chains():
    assert chain.selected(None, None, []) == list(chain.STANDARD)


def test_options_select_one_chain():
    assert chain.selected("NOR3x1", "A", ["C=0", "B=0"]) == [chain.STANDARD[2]]


@pytest.mark.parametrize("tie", ["A=2", "A", "=1", "A=1=0", "A:1", "A=", "A=01", "1A=1"])
def test_garbled_tie_option_fails(tie, capsys):
    assert cli.main(["chain", "--config", "nokit.toml", "--cell", "NAND2xp5", "--pin", "B", "--tie", tie]) == 1
    assert f"error: --tie {tie!r} is not PIN=0 or PIN=1" in capsys.readouterr().err


@pytest.mark.parametrize("options, message", [
    (["--tie", "A=1", "--tie", "A=0"], "--tie names A more than once"),
    (["--tie", "A=1", "--tie", "B=1"], "pin B is tied as well"),
])
def test_ties_that_contradict_fail(options, message, capsys):
    assert cli.main(["chain", "--config", "nokit.toml", "--cell", "NAND2xp5", "--pin", "B"] + options) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("options", [["--cell", "NAND2xp5"], ["--pin", "B"], ["--tie", "A=1"],
                                     ["--pin", "B", "--tie", "A=1"]])
def test_chain_without_cell_or_pin_fails(options, capsys):
    assert cli.main(["chain", "--config", "nokit.toml"] + options) == 1
    assert "needs both --cell and --pin" in capsys.readouterr().err


@pytest.mark.parametrize("chains, message", [([], "no chain to time"),
                                             ([chain.STANDARD[1], chain.Chain("NAND2xp5", "B", {"A": 1})],
                                              "NAND2xp5_B_A=1 is asked for twice")])
def test_no_chain_or_one_twice_fails(chains, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.run(None, None, Path("nokit"), chains)


def test_cache_digest_follows_the_chain():
    config = SimpleNamespace(settle_tolerance=0.01)
    digests = {one: chain.digest(config, one, []) for one in
               chain.STANDARD + (chain.Chain("NAND2xp5", "A", {"B": 1}), chain.Chain("NOR3x1", "A", {"B": 0, "C": 1}))}
    assert len(set(digests.values())) == len(digests)
    assert chain.digest(config, chain.Chain("NOR3x1", "A", {"C": 0, "B": 0}), []) == digests[chain.STANDARD[2]]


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


def flat_nand() -> CellModel:
    """A NAND2 whose B arc is the flat inverter's and whose A arc is twice as slow."""
    def table(value):
        return Table(SLEWS, LOADS, [[value for _ in LOADS] for _ in SLEWS])

    arcs = [ArcModel("Y", pin, "negative_unate", None,
                     {"cell_rise": table(rise), "cell_fall": table(fall), "rise_transition": table(5.0),
                      "fall_transition": table(6.0)})
            for pin, rise, fall in (("A", 20.0, 24.0), ("B", 10.0, 12.0))]
    pins = [PinModel(pin, "input", 0.5, 0.5, 0.45, max_transition=SLEWS[-1]) for pin in ("A", "B")]
    pins.append(PinModel("Y", "output", function="!A + !B", max_capacitance=LOADS[-1]))
    return CellModel("NAND2xp5_ASAP7_75t_R", 0.08748, pins, arcs, "grid_2x2", SLEWS, LOADS)


def library(tmp_path, *models) -> Path:
    path = tmp_path / "flat.lib"
    write_library(path, "flat", header(read(SMALL), str(SMALL)), list(models), ["chain test"])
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


def test_tied_nand_times_through_its_free_pin(tmp_path):
    # A is tied high, so the path runs through B's arc alone: 78 ps and 76 ps as for the flat inverter
    timed = chain.run_sta(library(tmp_path, flat_nand()), "NAND2xp5_ASAP7_75t_R", ["A", "B"], ["Y"],
                          tmp_path / "sta", (("A", 1),))
    assert timed.rise_launched == pytest.approx(78.0, abs=1e-4)
    assert timed.fall_launched == pytest.approx(76.0, abs=1e-4)
    assert "NAND2xp5_ASAP7_75t_R x1 (.A(1'b1), .B(in), .Y(n1));" in (tmp_path / "sta" / "chain.v").read_text()


def test_function_is_read_from_the_library(tmp_path):
    path = library(tmp_path, flat_cell(), flat_nand())
    text = path.read_text()
    assert chain.library_cell(path, text, "NAND2xp5_ASAP7_75t_R").outputs == {"Y": "!A + !B"}
    assert chain.library_cell(path, text, "INVx1_ASAP7_75t_R").inputs == ["A"]
    with pytest.raises(chain.ChainError, match="no cell NOR3x1_ASAP7_75t_R"):
        chain.library_cell(path, text, "NOR3x1_ASAP7_75t_R")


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
    text = decks.tcl_template("chain").substitute(stages=7, cell="INV", output="ZN", liberty="a.lib", verilog="a.v",
                                                  slew=20, tolerance=0.1, rounds=5)
    assert "@" not in text
    assert "set last [get_pins x7/ZN]" in text
    with pytest.raises(KeyError):
        decks.tcl_template("chain").substitute(stages=7)


def test_verilog_chain():
    text = chain.verilog("INVx1_ASAP7_75t_R", ["A"], ["Y"])
    assert "INVx1_ASAP7_75t_R x1 (.A(in), .Y(n1));" in text
    assert "INVx1_ASAP7_75t_R x7 (.A(n6), .Y(out));" in text
    assert "INVx1_ASAP7_75t_R x8 (.A(out), .Y(tail));" in text
    assert text.count("INVx1_ASAP7_75t_R x") == 8


def test_verilog_ties_side_inputs_to_constants():
    text = chain.verilog("NAND2xp5_ASAP7_75t_R", ["A", "B"], ["Y"], (("A", 1),))
    assert "NAND2xp5_ASAP7_75t_R x1 (.A(1'b1), .B(in), .Y(n1));" in text
    assert "NAND2xp5_ASAP7_75t_R x8 (.A(1'b1), .B(out), .Y(tail));" in text
    text = chain.verilog("NOR3x1_ASAP7_75t_R", ["C", "B", "A"], ["Y"], (("B", 0), ("C", 0)))
    assert "NOR3x1_ASAP7_75t_R x1 (.C(1'b0), .B(1'b0), .A(in), .Y(n1));" in text
    assert "NOR3x1_ASAP7_75t_R x7 (.C(1'b0), .B(1'b0), .A(n6), .Y(out));" in text
    assert text.count("NOR3x1_ASAP7_75t_R x") == 8


@pytest.mark.parametrize("ties", [(), (("A", 1), ("B", 1)), (("A", 1), ("C", 0))])
def test_verilog_without_exactly_one_free_input_fails(ties):
    with pytest.raises(chain.ChainError, match="not one"):
        chain.verilog("NAND2xp5_ASAP7_75t_R", ["A", "B"], ["Y"], ties)


# the ngspice deck

def chain_job(tmp_path, order=("VSS", "VDD", "A", "Y"), inputs=("A",), ties=()):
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
    return chain.ChainJob("case/chain", setting, "INV", netlist, list(order), list(inputs), ["Y"], ties=ties)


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


def test_deck_ties_nand_side_input_to_vdd(tmp_path):
    text = chain_job(tmp_path, ("VSS", "VDD", "A", "B", "Y"), ("A", "B"), (("A", 1),)).circuit()
    stages = [line for line in text.splitlines() if line.startswith("X")]
    assert stages[0] == "Xm1 vss vdd vdd m2 m1 INV"
    assert "Xn1 vss vdd vdd n0 n1 INV" in stages
    assert stages[-1] == "Xn9 vss vdd vdd n8 n9 INV"
    assert len(stages) == 11


def test_deck_ties_nor_side_inputs_to_vss(tmp_path):
    text = chain_job(tmp_path, ("VSS", "VDD", "C", "B", "A", "Y"), ("C", "B", "A"), (("B", 0), ("C", 0))).circuit()
    stages = [line for line in text.splitlines() if line.startswith("X")]
    assert stages[0] == "Xm1 vss vdd vss vss m2 m1 INV"
    assert "Xn7 vss vdd vss vss n6 n7 INV" in stages
    assert stages[-1] == "Xn9 vss vdd vss vss n8 n9 INV"


def test_deck_with_an_untied_side_input_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="leave 2 of them free, not one"):
        chain_job(tmp_path, ("VSS", "VDD", "A", "B", "Y"), ("A", "B")).circuit()


# the rows

def nand_row() -> dict:
    simulated = {"rise_launched": 50.0, "fall_launched": 60.0, "input_rise": 8.0, "input_fall": 7.0,
                 "output_rise": 8.0, "output_fall": 7.0}
    return chain.result(chain.STANDARD[1], "tt", "R", "NAND2xp5_ASAP7_75t_R", Path("flat.lib"), chain.parse_sta(GOOD),
                        simulated)


def test_row_keeps_its_keys_and_adds_pin_and_ties():
    row = nand_row()
    assert set(row) == {"corner", "flavour", "cell", "library", "sta", "ngspice", "comparisons", "passed", "pin",
                        "ties"}
    assert (row["cell"], row["pin"], row["ties"]) == ("NAND2xp5_ASAP7_75t_R", "B", {"A": 1})
    # 51.24 ps against 50 ps is +2.48%, 51.43 ps against 60 ps is -14.28%
    assert [(comparison["edge"], comparison["passed"]) for comparison in row["comparisons"]] == [
        ("rise", True), ("fall", False)]
    assert row["passed"] is False


def test_line_names_the_pin_and_ties():
    row = json.loads(json.dumps(nand_row()))
    assert chain.line(row).startswith("tt R NAND2xp5_ASAP7_75t_R through B with A=1: rise-launched OpenSTA 51.24 ps, "
                                      "ngspice 50.00 ps, +2.48% (pass, bound 10%)")


def test_report_reads_the_rows(tmp_path):
    path = tmp_path / "chain.json"
    chain.write([nand_row()], path)
    assert report.chain_rows("case", path) == [
        "| case | NAND2xp5 B (A=1) | tt | R | 51.24 / 50.00 ps, +2.48% | 51.43 / 60.00 ps, -14.28% | FAIL |"]
