"""Figures of the built sample against a second ngspice run with ngspice's own measurements."""

import itertools
import json
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from baselinedrift import config as configs, kit as kits, liberty, limits, playback

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sample"
KIT = Path(os.environ["PDK_ROOT"]) / "asap7"
VDD = 0.7
TEMPERATURE = 25

DECK = """* second simulation {title}
.include "{card}"
.include "{netlist}"
.temp {temperature}
.option noinit
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
X1 {nodes} {cell}
CL y 0 {load}f
.control
set num_threads=1
tran 0.05p {stop}p 0 0.05p
{measures}
.endc
.end
"""


def library(corner="tt"):
    return liberty.read(BUILD / "lib" / corner / f"baselinedrift_R_{corner}.lib")


def group(parent, kind, name):
    for child in parent.all(kind):
        if child.args and child.args[0] == name:
            return child
    raise AssertionError(f"no {kind} {name}")


def waveform(lib, slew):
    """The written driver waveform at one slew, as (time ps, voltage fraction) pairs."""
    wave = lib.all("normalized_driver_waveform")[0]
    slews = liberty.numbers(wave.attribute("index_1"))
    voltages = liberty.numbers(wave.attribute("index_2"))
    rows = [liberty.numbers(row) for row in wave.attribute("values")]
    low = max(index for index, value in enumerate(slews[:-1]) if value <= slew or index == 0)
    share = (slew - slews[low]) / (slews[low + 1] - slews[low])
    times = [a + share * (b - a) for a, b in zip(rows[low], rows[low + 1])]
    return list(zip(times, voltages))


def pwl(name, node, edge, start, pairs, level=None, vdd=VDD):
    if level is not None:
        return f"V{name} {node} 0 {level * vdd}"
    points = ["0 " + ("0" if edge == "rise" else f"{vdd}")]
    for time, fraction in pairs:
        value = fraction if edge == "rise" else 1 - fraction
        points.append(f"{start + time:.6f}p {value * vdd:.6f}")
    return f"V{name} {node} 0 pwl(" + " ".join(points) + ")"


def card(corner):
    return KIT / "models" / "ngspice" / f"7nm_{corner.split('_')[0].upper()}.pm"


def supply(lib):
    """The written library's own vdd (V) and temperature (C)."""
    return float(lib.attribute("nom_voltage")), float(lib.attribute("nom_temperature"))


def run(tmp_path, text):
    (tmp_path / ".spiceinit").write_text(f"osdi {KIT / 'models/osdi/bsimcmg.osdi'}\nset num_threads=1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    assert not re.search(r"aborted|Error|too small", output), output[-2000:]
    values = dict(re.findall(r"^(\w+)\s+=\s+([-+\d.eE]+)", output, re.M))
    return {name: float(value) for name, value in values.items()}


def bilinear(index_1, index_2, values, x, y):
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= x)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= y)
    x1, x2, y1, y2 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
    return ((x2 - x) * (y2 - y) * values[i][j] + (x - x1) * (y2 - y) * values[i + 1][j]
            + (x2 - x) * (y - y1) * values[i][j + 1] + (x - x1) * (y - y1) * values[i + 1][j + 1]) \
        / ((x2 - x1) * (y2 - y1))


def linear(index, values, x):
    """One row of a table at x, linear in its interval, the end intervals extended past the grid."""
    k = max([0] + [k for k in range(len(index) - 1) if index[k] <= x])
    return values[k] + (x - index[k]) * (values[k + 1] - values[k]) / (index[k + 1] - index[k])


def test_interpolation_by_hand():
    index_1, index_2 = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    values = [[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [6.0, 9.0, 15.0]]
    # off the grid in both axes, in the first and in the last grid cell
    assert bilinear(index_1, index_2, values, 1.25, 12.0) == pytest.approx(1.75)
    assert bilinear(index_1, index_2, values, 3.5, 25.0) == pytest.approx(9.3125)
    # off the grid, in the last interval, and past both ends
    assert linear([5.0, 10.0, 20.0], [1.0, 3.0, 4.0], 7.0) == pytest.approx(1.8)
    assert linear([5.0, 10.0, 20.0], [1.0, 3.0, 4.0], 15.0) == pytest.approx(3.5)
    assert linear([5.0, 10.0, 20.0], [1.0, 3.0, 4.0], 4.0) == pytest.approx(0.6)
    assert linear([5.0, 10.0, 20.0], [1.0, 3.0, 4.0], 25.0) == pytest.approx(4.5)


def test_inverter_check_point(tmp_path):
    cell = "INVx1_ASAP7_75t_R"
    summary = json.loads((BUILD / "checks" / "tt" / "R" / f"{cell}.json").read_text())
    results = {entry["table"]: entry["results"] for entry in summary["tables"]}
    x, y, table_rise, ours_rise = results["cell_rise"][8]
    table_fall, ours_fall = results["cell_fall"][8][2:]
    assert abs(ours_rise - ours_fall) > 0.05 * ours_fall, "rise and fall too close to tell a swapped edge"

    # table value: the four written grid entries around the point, bilinear by hand
    lib = library()
    timing = group(group(lib, "cell", cell), "pin", "Y").all("timing")[0]
    for kind, table_value in (("cell_rise", table_rise), ("cell_fall", table_fall)):
        written = timing.all(kind)[0]
        index_1 = liberty.numbers(written.attribute("index_1"))
        index_2 = liberty.numbers(written.attribute("index_2"))
        values = [liberty.numbers(row) for row in written.attribute("values")]
        assert bilinear(index_1, index_2, values, x, y) == pytest.approx(table_value, rel=1e-6)

    # simulated value: ngspice's own .meas on a deck written here, input rising at 10 ps, falling at 400 ps
    pairs = waveform(lib, x)
    source = pwl("A", "a", "rise", 10.0, pairs)
    fall = " ".join(f"{400 + time:.6f}p {(1 - fraction) * VDD:.6f}" for time, fraction in pairs)
    source = source[:-1] + " " + fall + ")"
    measures = "\n".join([
        f"meas tran fall_delay trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1",
        f"meas tran rise_delay trig v(a) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1",
    ])
    netlist = ROOT / "build" / "netlist" / "tt" / f"{cell}.sp"
    values = run(tmp_path, DECK.format(title=cell, card=KIT / "models/ngspice/7nm_TT.pm", netlist=netlist,
                                       vdd=VDD, temperature=TEMPERATURE, sources=source, nodes="vss vdd a y",
                                       cell=cell, load=y, stop=800, measures=measures))
    assert values["rise_delay"] * 1e12 == pytest.approx(ours_rise, rel=0.005, abs=0.1)
    assert values["fall_delay"] * 1e12 == pytest.approx(ours_fall, rel=0.005, abs=0.1)


SAMPLE_CELLS = ["NOR3x1_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R",
                "BUFx8_ASAP7_75t_R"]
CAPACITANCE_TOLERANCE = 0.01


def subckt_ports(netlist, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlist.read_text(), re.M | re.I)
    assert match, f"{netlist}: no .subckt {cell}"
    return match.group(1).split()


def sensitising(function, pins, pin):
    """Every level of the other pins at which the function follows `pin`, evaluated from the written function."""
    expression = liberty.expression(function)
    others = [other for other in pins if other != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, map(bool, levels)))
        if expression.evaluate({**values, pin: False}) != expression.evaluate({**values, pin: True}):
            states.append(dict(zip(others, levels)))
    return states


CORNERS = ["tt", "ff", "ss", "tt_a10y", "ss_a10y"]
RECEIVER_PARTS = (50.0, 90.0)
# the start of an edge, where the input has left its rail by this share of the swing
LEAVE_SHARE = 1e-6
EDGE_START = 10.0

# the same deck with the cell's own output node loaded and a run of its own for each slew
RECEIVER_DECK = DECK.replace("CL y 0", "CL {output} 0").replace("tran 0.05p {stop}p 0 0.05p\n{measures}", "{runs}")


def receiver_models(pin):
    """The written ecsm_capacitance groups of one input pin, by edge: the transitions and one row per part."""
    found = {}
    for entry in pin.all("ecsm_capacitance"):
        assert len(entry.args) == 1 and entry.args[0] in ("rise", "fall"), entry.args
        found.setdefault(entry.args[0], []).append((float(entry.attribute("threshold_pct")),
                                                    liberty.numbers(entry.attribute("index_1")),
                                                    liberty.numbers(entry.attribute("values"))))
    models = {}
    for edge in ("rise", "fall"):
        parts = sorted(found.get(edge, []))
        assert [threshold for threshold, _, _ in parts] == list(RECEIVER_PARTS), (pin.args[0], edge, parts)
        index_1 = parts[0][1]
        assert all(part[1] == index_1 and len(part[2]) == len(index_1) for part in parts), (pin.args[0], edge)
        models[edge] = (index_1, {threshold: values for threshold, _, values in parts})
    return models


def smallest_load(lib, written_cell):
    """The smallest load (fF) of the lu_table_template that the cell's timing tables name."""
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    names = {table.args[0] for pin in written_cell.all("pin") for timing in pin.all("timing")
             for table in timing.groups if table.kind in kinds}
    assert len(names) == 1, names
    return min(liberty.numbers(group(lib, "lu_table_template", names.pop()).attribute("index_2")))


def off_grid_slew(index_1):
    """The geometric centre of the slew interval below the middle slew."""
    middle = len(index_1) // 2
    return math.sqrt(index_1[middle - 1] * index_1[middle]), middle


def receiver_runs(node, edge, slews, lib, vdd):
    """One transient per slew from the operating point, the input edge at EDGE_START ps, each with ngspice's own
    crossings and charges of the two parts."""
    rise = edge == "rise"
    levels = [share * vdd if rise else (1 - share) * vdd
              for share in (LEAVE_SHARE, RECEIVER_PARTS[0] / 100, RECEIVER_PARTS[1] / 100)]
    lines = []
    for number, slew in enumerate(slews):
        pairs = waveform(lib, slew)
        points = [0.0, 0.0 if rise else vdd]
        for time, fraction in pairs:
            points += [(EDGE_START + time) * 1e-12, (fraction if rise else 1 - fraction) * vdd]
        step = slew / 500
        stop = EDGE_START + pairs[-1][0] + 1.0
        lines += [f"alter @v{node}[pwl] = [ " + " ".join(f"{value:.9e}" for value in points) + " ]",
                  f"tran {step:.6g}p {stop:.6g}p 0 {step:.6g}p"]
        for name, level in zip(("open", "middle", "close"), levels):
            lines.append(f"meas tran {name}{number} when v({node})={level:.9g} {edge}=1")
        lines += [f"meas tran first{number} integ i(v{node}) from=$&open{number} to=$&middle{number}",
                  f"meas tran second{number} integ i(v{node}) from=$&middle{number} to=$&close{number}"]
    return "\n".join(lines), [abs(b - a) for a, b in zip(levels, levels[1:])]


def receiver_second_simulation(folder, corner, cell):
    """ngspice's charge over voltage (fF) of each input pin, edge and part in every sensitising state, at the
    written slews and one off the grid, beside the written values."""
    lib = library_ecsm(corner)
    vdd, temperature = supply(lib)
    written_cell = group(lib, "cell", cell)
    pins = [pin for pin in written_cell.all("pin") if pin.attribute("direction") == "input"]
    output = next(pin for pin in written_cell.all("pin") if pin.attribute("direction") == "output")
    function = output.attribute("function").strip('"')
    load = smallest_load(lib, written_cell)
    netlist = ROOT / "build" / "netlist" / corner / f"{cell}.sp"
    ports = [port.lower() for port in subckt_ports(netlist, cell)]
    assert output.args[0].lower() in ports, (output.args[0], ports)
    names = [pin.args[0] for pin in pins]

    # the written thresholds are the library's delay and upper slew thresholds
    assert float(lib.attribute("input_threshold_pct_rise")) == RECEIVER_PARTS[0]
    assert float(lib.attribute("input_threshold_pct_fall")) == RECEIVER_PARTS[0]
    assert float(lib.attribute("slew_upper_threshold_pct_rise")) == RECEIVER_PARTS[1]
    assert float(lib.attribute("slew_lower_threshold_pct_fall")) == 100 - RECEIVER_PARTS[1]

    entries = []
    for pin in pins:
        name = pin.args[0]
        node = name.lower()
        states = sensitising(function, names, name)
        assert states, (cell, name)
        for edge, (index_1, written) in receiver_models(pin).items():
            off, middle = off_grid_slew(index_1)
            slews = list(index_1) + [off]
            runs, swings = receiver_runs(node, edge, slews, lib, vdd)
            measured = []
            for number, state in enumerate(states):
                sources = [pwl(name, node, edge, EDGE_START, waveform(lib, slews[0]), vdd=vdd)]
                sources += [pwl(other, other.lower(), None, 0, None, level=level, vdd=vdd)
                            for other, level in state.items()]
                deck = folder / f"{name}{number}{edge}"
                deck.mkdir()
                values = run(deck, RECEIVER_DECK.format(
                    title=f"{cell} {corner} {name} {edge}", card=card(corner), netlist=netlist, vdd=vdd,
                    temperature=temperature, sources="\n".join(sources), nodes=" ".join(ports), cell=cell,
                    output=output.args[0].lower(), load=load, runs=runs))
                # ngspice counts source current from the + node through the source: a rising input reads negative
                sign = -1.0 if edge == "rise" else 1.0
                measured.append({(part, position): sign * values[f"{result}{position}"] / swing * 1e15
                                 for part, result, swing in zip(RECEIVER_PARTS, ("first", "second"), swings)
                                 for position in range(len(slews))})
            for part in RECEIVER_PARTS:
                for position, slew in enumerate(slews):
                    if position < len(index_1):
                        expected = written[part][position]
                    else:
                        expected = linear(index_1[middle - 1:middle + 1], written[part][middle - 1:middle + 1], off)
                    found = [values[(part, position)] for values in measured]
                    largest = max(found)
                    state = states[found.index(largest)]
                    entries.append({"pin": name, "edge": edge, "part": part, "slew": slew,
                                    "grid": position < len(index_1), "written": expected, "ngspice": largest,
                                    "state": " ".join(f"{other}={level}" for other, level in state.items()) or "-"})
    return entries


@pytest.fixture(scope="module")
def receiver_figures(tmp_path_factory):
    found = {}

    def figures(corner, cell):
        if (corner, cell) not in found:
            found[corner, cell] = receiver_second_simulation(tmp_path_factory.mktemp(f"receiver_{corner}_{cell}"),
                                                             corner, cell)
        return found[corner, cell]
    return figures


def receiver_misses(entries, grid):
    lines = []
    for entry in entries:
        if entry["grid"] != grid:
            continue
        error = entry["ngspice"] / entry["written"] - 1
        line = (f"{entry['pin']} {entry['edge']} {entry['part']:g}% at {entry['slew']:.4g} ps: ngspice "
                f"{entry['ngspice']:.4f} fF ({entry['state']}), written {entry['written']:.4f} fF, {100 * error:+.2f}%")
        print(line)
        if abs(error) > CAPACITANCE_TOLERANCE:
            lines.append(line)
    return lines


@pytest.mark.parametrize("cell", SAMPLE_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_receiver_model_against_ngspice_integ(corner, cell, receiver_figures):
    """Each written ecsm_capacitance value at its grid slews against ngspice's own integ of the source current
    from the start of the input edge to its 50% crossing and on to 90% of its swing, crossings by ngspice's
    own when, the largest over the sensitising states, the output at the smallest load of the cell's grid."""
    misses = receiver_misses(receiver_figures(corner, cell), grid=True)
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("cell", SAMPLE_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_receiver_model_off_the_grid(corner, cell, receiver_figures):
    """At the centre of the slew interval below the middle slew of the written index, one of the model's own check
    slews, ngspice's largest value over the states against the written values interpolated linearly between the
    interval's ends."""
    misses = receiver_misses(receiver_figures(corner, cell), grid=False)
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("corner", CORNERS)
def test_receiver_check_tells_the_edges_and_parts_apart(corner):
    """A swapped edge or part must be caught: at some pin and slew the rise and fall first values differ by more
    than twice the tolerance, and at some the second part differs from the first by as much."""
    lib = library_ecsm(corner)
    edges, parts = [], []
    for cell in SAMPLE_CELLS:
        for pin in group(lib, "cell", cell).all("pin"):
            if pin.attribute("direction") != "input":
                continue
            models = receiver_models(pin)
            index_1, rise = models["rise"]
            assert models["fall"][0] == index_1, (cell, pin.args[0])
            fall = models["fall"][1]
            for position, slew in enumerate(index_1):
                where = f"{cell}/{pin.args[0]} at {slew:g} ps"
                first = (rise[RECEIVER_PARTS[0]][position], fall[RECEIVER_PARTS[0]][position])
                if abs(first[0] - first[1]) > 2 * CAPACITANCE_TOLERANCE * max(first):
                    edges.append(where)
                if any(abs(model[RECEIVER_PARTS[1]][position] - model[RECEIVER_PARTS[0]][position])
                       > 2 * CAPACITANCE_TOLERANCE * max(model[part][position] for part in RECEIVER_PARTS)
                       for model in (rise, fall)):
                    parts.append(where)
    print(f"{corner}: {len(edges)} pin-slew entries with rise and fall apart, {len(parts)} with the parts apart")
    assert len(edges) >= 3, edges
    assert len(parts) >= 3, parts


INVERTER = "INVx1_ASAP7_75t_R"
OTHER = {"rise": "fall", "fall": "rise"}
FANOUT_TOLERANCE_PS = 0.1
SWEEP = (0.9, 0.95, 1.0, 1.05, 1.1)
# one ngspice process per core, each on one thread
SPICE_PROCESSES = len(os.sched_getaffinity(0))
# run on after the driver waveform's end, past every output's 50% crossing
ARRIVAL_WINDOW = 200.0

# the same deck with its netlists and circuits written by each test
MATCH_DECK = DECK.replace('.include "{netlist}"', "{includes}").replace("X1 {nodes} {cell}\nCL y 0 {load}f\n", "")


def netlist_path(corner, cell):
    """The cell's netlist where the sample configuration puts it, at an aged corner with its aged cards inside."""
    return ROOT / configs.load(ROOT / "config" / "sample.toml").netlist_dir / corner / f"{cell}.sp"


def includes(corner, cells):
    return "\n".join(f'.include "{netlist_path(corner, cell)}"' for cell in dict.fromkeys(cells))


def slew_levels(lib, edge, vdd):
    """The slew thresholds (V) of one edge, in the order the edge crosses them."""
    lower = float(lib.attribute(f"slew_lower_threshold_pct_{edge}")) / 100 * vdd
    upper = float(lib.attribute(f"slew_upper_threshold_pct_{edge}")) / 100 * vdd
    return (lower, upper) if edge == "rise" else (upper, lower)


def fanout_slews(corner, cell):
    found = json.loads((BUILD / "checks" / corner / "R" / f"{cell}.json").read_text())["fanout_slew"]
    assert sorted(found) == ["fall", "rise"] and all(value > 0 for value in found.values()), (corner, cell, found)
    return found


def fanout_transition(folder, corner, edge, slew):
    """ngspice's transition (ps) of INVx1's output edge `edge`, its input the other edge at `slew`, loaded by an
    INVx1 loaded by an INVx1."""
    lib = library(corner)
    vdd, temperature = supply(lib)
    first, second = slew_levels(lib, edge, vdd)
    pairs = waveform(lib, slew)
    lines = [pwl("IN", "in", OTHER[edge], EDGE_START, pairs, vdd=vdd)]
    lines += [f"X{stage} vss vdd {into} {out} {INVERTER}"
              for stage, (into, out) in enumerate((("in", "n1"), ("n1", "n2"), ("n2", "n3")), 1)]
    measure = f"meas tran transition trig v(n1) val={first:.9g} {edge}=1 targ v(n1) val={second:.9g} {edge}=1"
    folder.mkdir()
    values = run(folder, MATCH_DECK.format(
        title=f"fan-out one {INVERTER} {corner} {edge}", card=card(corner), includes=includes(corner, [INVERTER]),
        temperature=temperature, vdd=vdd, sources="\n".join(lines), stop=EDGE_START + pairs[-1][0] + ARRIVAL_WINDOW,
        measures=measure))
    assert "transition" in values, f"{corner} {edge}: no output transition at {slew} ps"
    return values["transition"] * 1e12 / float(lib.attribute("slew_derate_from_library"))


def pin_arrivals(folder, lib, corner, cell, pin, state, edge, slew, capacitors):
    """ngspice's arrivals (ps) from the INVx1 input's 50% crossing to the cell output's, one transient from the
    operating point: first the pin itself at fan-out one, then the cell copied from each capacitor."""
    vdd, temperature = supply(lib)
    written_cell = group(lib, "cell", cell)
    output = next(item for item in written_cell.all("pin") if item.attribute("direction") == "output")
    expression = liberty.expression(output.attribute("function").strip('"'))
    levels = {name: bool(level) for name, level in state.items()}
    before = expression.evaluate({**levels, pin: edge == "fall"})
    after = expression.evaluate({**levels, pin: edge == "rise"})
    assert before != after, (cell, pin, state)
    out_edge = "rise" if after else "fall"
    ports = subckt_ports(netlist_path(corner, cell), cell)

    def instance(name, into, out):
        nets = {"VSS": "vss", "VDD": "vdd", pin.upper(): into, output.args[0].upper(): out}
        nets.update({other.upper(): "vdd" if level else "vss" for other, level in state.items()})
        missing = [port for port in ports if port.upper() not in nets]
        assert not missing, f"{cell}: port {missing} is neither supply, pin, tied input nor output"
        return f"{name} {' '.join(nets[port.upper()] for port in ports)} {cell}"

    # the INVx1 input edge is opposite to the pin's, each copy's own output left open
    driven = OTHER[edge]
    pairs = waveform(lib, slew)
    lines = [pwl("IN", "in", driven, EDGE_START, pairs, vdd=vdd),
             f"XD0 vss vdd in p0 {INVERTER}", instance("XC0", "p0", "o0"), instance("XF0", "o0", "f0")]
    for number, capacitor in enumerate(capacitors, 1):
        lines += [f"XD{number} vss vdd in d{number} {INVERTER}", f"C{number} d{number} 0 {capacitor:.9g}f",
                  f"E{number} p{number} 0 d{number} 0 1", instance(f"XC{number}", f"p{number}", f"o{number}"),
                  instance(f"XF{number}", f"o{number}", f"f{number}")]
    half = vdd / 2
    measures = [f"meas tran arrival{number} trig v(in) val={half:.9g} {driven}=1 targ v(o{number}) val={half:.9g} "
                f"{out_edge}=1" for number in range(len(capacitors) + 1)]
    folder.mkdir()
    values = run(folder, MATCH_DECK.format(
        title=f"pin capacitance {cell} {corner} {pin} {edge}", card=card(corner),
        includes=includes(corner, [INVERTER, cell]), temperature=temperature, vdd=vdd, sources="\n".join(lines),
        stop=EDGE_START + pairs[-1][0] + ARRIVAL_WINDOW, measures="\n".join(measures)))
    missing = [number for number in range(len(capacitors) + 1) if f"arrival{number}" not in values]
    assert not missing, f"{cell} {corner} {pin} {edge} {state}: no arrival in circuits {missing}"
    arrivals = [values[f"arrival{number}"] * 1e12 for number in range(len(capacitors) + 1)]
    return arrivals[0], arrivals[1:]


def match(capacitors, arrivals, reference):
    """The capacitor (fF) whose arrival is the reference, linear between neighbouring sweep points; -inf below
    the sweep and +inf above it."""
    assert all(b > a for a, b in zip(arrivals, arrivals[1:])), f"arrivals do not grow with the capacitor: {arrivals}"
    if reference < arrivals[0]:
        return -math.inf
    if reference > arrivals[-1]:
        return math.inf
    k = max(k for k in range(len(arrivals) - 1) if arrivals[k] <= reference)
    return capacitors[k] + (reference - arrivals[k]) * (capacitors[k + 1] - capacitors[k]) / (arrivals[k + 1]
                                                                                              - arrivals[k])


def test_match_by_hand():
    capacitors = [0.9, 0.95, 1.0, 1.05, 1.1]
    arrivals = [20.0, 20.4, 21.0, 21.2, 22.0]
    # off the sweep's points, in the first and in the last interval, and on both ends
    assert match(capacitors, arrivals, 20.1) == pytest.approx(0.9125)
    assert match(capacitors, arrivals, 21.8) == pytest.approx(1.0875)
    assert match(capacitors, arrivals, 20.0) == pytest.approx(0.9)
    assert match(capacitors, arrivals, 22.0) == pytest.approx(1.1)
    # just past each end
    assert match(capacitors, arrivals, 19.999) == -math.inf
    assert match(capacitors, arrivals, 22.001) == math.inf
    # a sweep whose arrival does not grow
    with pytest.raises(AssertionError):
        match(capacitors, [20.0, 20.4, 20.4, 21.2, 22.0], 21.0)
    # the largest over two states, in both orders, and a state below the sweep beside one inside it
    assert max(match(capacitors, arrivals, 20.1), match(capacitors, arrivals, 21.8)) == pytest.approx(1.0875)
    assert max(match(capacitors, arrivals, 21.8), match(capacitors, arrivals, 20.1)) == pytest.approx(1.0875)
    assert max(match(capacitors, arrivals, 19.0), match(capacitors, arrivals, 20.1)) == pytest.approx(0.9125)
    assert max(match(capacitors, arrivals, 20.1), match(capacitors, arrivals, 23.0)) == math.inf


@pytest.mark.parametrize("corner", CORNERS)
def test_fanout_slews_are_fixed_points(corner, tmp_path):
    """The written fan-out-one transitions, edge by edge as in a ring cut open: INVx1's input falling at the fall
    transition gives its output the rise transition within 0.1 ps, and rising at the rise transition the fall
    transition, INVx1 loaded by an INVx1 loaded by an INVx1, by ngspice's own meas."""
    pairs = sorted({(found["rise"], found["fall"]) for found in (fanout_slews(corner, cell) for cell in SAMPLE_CELLS)})
    cases = [(number, edge, dict(zip(("rise", "fall"), pair))) for number, pair in enumerate(pairs)
             for edge in ("rise", "fall")]

    def transition(case):
        number, edge, slews = case
        return fanout_transition(tmp_path / f"{edge}{number}", corner, edge, slews[OTHER[edge]])

    with ThreadPoolExecutor(SPICE_PROCESSES) as pool:
        transitions = list(pool.map(transition, cases))
    misses = []
    for (_, edge, slews), transition in zip(cases, transitions):
        line = (f"{corner}: input {OTHER[edge]} at {slews[OTHER[edge]]:.4f} ps, output {edge} {transition:.4f} ps "
                f"against {slews[edge]:.4f} ps")
        print(line)
        if abs(transition - slews[edge]) > FANOUT_TOLERANCE_PS:
            misses.append(line)
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("cell", SAMPLE_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_pin_capacitance_against_ngspice_meas(corner, cell, tmp_path):
    """Each written rise and fall capacitance against the capacitor that gives the pin's own arrival at the cell's
    output in ngspice, interpolated in a sweep around the written value, one deck per pin, state and edge, the
    largest over the sensitising states of the written function."""
    lib = library(corner)
    slews = fanout_slews(corner, cell)
    written_cell = group(lib, "cell", cell)
    pins = [pin for pin in written_cell.all("pin") if pin.attribute("direction") == "input"]
    output = next(pin for pin in written_cell.all("pin") if pin.attribute("direction") == "output")
    function = output.attribute("function").strip('"')
    names = [pin.args[0] for pin in pins]

    jobs = []
    for pin in pins:
        name = pin.args[0]
        written = {edge: float(pin.attribute(f"{edge}_capacitance")) for edge in ("rise", "fall")}
        assert float(pin.attribute("capacitance")) == pytest.approx(max(written.values()), rel=1e-6), (cell, name)
        states = sensitising(function, names, name)
        assert states, (cell, name)
        for edge in ("rise", "fall"):
            capacitors = [share * written[edge] for share in SWEEP]
            jobs += [(name, edge, written[edge], number, state, capacitors) for number, state in enumerate(states)]

    # the pin's rising edge comes from INVx1's input falling, at the falling transition
    def arrivals(job):
        name, edge, _, number, state, capacitors = job
        return pin_arrivals(tmp_path / f"{name}{number}{edge}", lib, corner, cell, name, state, edge,
                            slews[OTHER[edge]], capacitors)

    with ThreadPoolExecutor(SPICE_PROCESSES) as pool:
        results = list(pool.map(arrivals, jobs))

    matched = {}
    for (name, edge, written, _, state, capacitors), (reference, sweep) in zip(jobs, results):
        value = match(capacitors, sweep, reference)
        label = " ".join(f"{other}={level}" for other, level in state.items()) or "-"
        print(f"{corner} {cell} {name} {edge} {label}: {value:.4f} fF, written {written:.4f} fF")
        matched.setdefault((name, edge, written), []).append(value)
    misses = []
    for (name, edge, written), values in matched.items():
        largest = max(values)
        if not math.isfinite(largest):
            misses.append(f"{name} {edge}: the pin's arrival lies {'above' if largest > 0 else 'below'} the sweep "
                          f"from {SWEEP[0]:g} to {SWEEP[-1]:g} times the written {written:.4f} fF")
        elif abs(largest / written - 1) > CAPACITANCE_TOLERANCE:
            misses.append(f"{name} {edge}: ngspice {largest:.4f} fF, written {written:.4f} fF, "
                          f"{100 * (largest / written - 1):+.2f}%")
    assert not misses, f"{cell} {corner}: " + "; ".join(misses)


@pytest.mark.parametrize("corner", CORNERS)
def test_pin_capacitance_tells_the_edges_apart(corner):
    """A swapped rise and fall must be caught: at least three pins of the sample differ by more than the
    tolerance."""
    lib = library(corner)
    apart = []
    for cell in SAMPLE_CELLS:
        for pin in group(lib, "cell", cell).all("pin"):
            if pin.attribute("direction") == "input":
                rise, fall = float(pin.attribute("rise_capacitance")), float(pin.attribute("fall_capacitance"))
                if abs(rise - fall) > CAPACITANCE_TOLERANCE * max(rise, fall):
                    apart.append(f"{cell}/{pin.args[0]}")
    assert len(apart) >= 3, apart


def test_inverter_capacitance_exceeds_its_1ps_charge(tmp_path):
    """INVx1's written values at tt against its charge between the slew thresholds at a 1 ps input, which
    ngspice's own integ of the source current gives and the check summary reports: the written values must be
    larger by more than the tolerance."""
    cell = INVERTER
    lib = library()
    vdd, temperature = supply(lib)
    pin = group(group(lib, "cell", cell), "pin", "A")
    reported = json.loads((BUILD / "checks" / "tt" / "R" / f"{cell}.json").read_text())["capacitance_1ps"]["A"]
    netlist = netlist_path("tt", cell)
    assert [port.lower() for port in subckt_ports(netlist, cell)] == ["vss", "vdd", "a", "y"]
    load = smallest_load(lib, group(lib, "cell", cell))
    for edge in ("rise", "fall"):
        first, second = slew_levels(lib, edge, vdd)
        measures = "\n".join([f"meas tran open when v(a)={first:.9g} {edge}=1",
                              f"meas tran close when v(a)={second:.9g} {edge}=1",
                              "meas tran q integ i(va) from=$&open to=$&close"])
        folder = tmp_path / edge
        folder.mkdir()
        values = run(folder, DECK.format(title=f"{cell} 1 ps {edge}", card=card("tt"), netlist=netlist, vdd=vdd,
                                         temperature=temperature, sources=pwl("A", "a", edge, EDGE_START,
                                                                              waveform(lib, 1.0), vdd=vdd),
                                         nodes="vss vdd a y", cell=cell, load=load, stop=100, measures=measures))
        assert "q" in values, f"{edge}: no charge between the thresholds"
        # ngspice counts source current from the + node through the source: a rising input reads negative
        charge = (-1.0 if edge == "rise" else 1.0) * values["q"] / abs(second - first) * 1e15
        written = float(pin.attribute(f"{edge}_capacitance"))
        print(f"{edge}: 1 ps charge {charge:.4f} fF, reported {reported[edge]:.4f} fF, written {written:.4f} fF")
        assert reported[edge] == pytest.approx(charge, rel=CAPACITANCE_TOLERANCE), edge
        assert written > (1 + CAPACITANCE_TOLERANCE) * charge, (edge, written, charge)


@pytest.mark.parametrize("base, pin, ties", [("INVx1", "A", {}), ("NAND2xp5", "B", {"A": 1}),
                                             ("NOR3x1", "A", {"B": 0, "C": 0})])
def test_chain_against_ngspice_meas(base, pin, ties, tmp_path):
    """The ngspice delay of each chain at tt against a deck written here, timed by ngspice's own .meas."""
    cell = f"{base}_ASAP7_75t_R"
    rows = json.loads((BUILD / "chain" / "chain.json").read_text())
    [row] = [row for row in rows if row["corner"] == "tt" and row["cell"] == cell and row["pin"] == pin]
    assert row["ties"] == ties
    netlist = ROOT / "build" / "netlist" / "tt" / f"{cell}.sp"
    lib = library()
    pairs = waveform(lib, 20.0)
    source = pwl("S", "m2", "rise", 10.0, pairs)
    fall = " ".join(f"{400 + time:.6f}p {(1 - fraction) * VDD:.6f}" for time, fraction in pairs)
    # two shaping stages, seven timed from n0 to n7, and two loading, the last of them the deck's X1
    ports = [port.lower() for port in subckt_ports(netlist, cell)]
    output = ports[-1]
    rails = {"vss": "vss", "vdd": "vdd"} | {name.lower(): "vdd" if bit else "vss" for name, bit in ties.items()}

    def stage(name, driven, driving):
        return f"X{name} " + " ".join(rails.get(port, driven if port == pin.lower() else driving)
                                      for port in ports) + f" {cell}"

    nets = ["m2", "m1"] + [f"n{stage}" for stage in range(10)]
    stages = [stage(a, a, b) for a, b in zip(nets[:-2], nets[1:-1])]
    assert all(port in rails or port in (pin.lower(), output) for port in ports)
    measures = "\n".join([
        f"meas tran rise_launched trig v(n0) val={VDD / 2} rise=1 targ v(n7) val={VDD / 2} fall=1",
        f"meas tran fall_launched trig v(n0) val={VDD / 2} fall=1 targ v(n7) val={VDD / 2} rise=1",
    ])
    last = stage("1", "n8", "n9").split(" ", 1)[1].rsplit(" ", 1)[0]
    text = DECK.format(title="chain", card=KIT / "models/ngspice/7nm_TT.pm", netlist=netlist, vdd=VDD,
                       temperature=TEMPERATURE, sources=source[:-1] + " " + fall + ")\n" + "\n".join(stages),
                       nodes=last, cell=cell, load=0.0, stop=800, measures=measures)
    values = run(tmp_path, text.replace(f"CL {output} 0 0.0f", "").replace("CL y 0 0.0f", ""))
    for edge in ("rise", "fall"):
        assert values[f"{edge}_launched"] * 1e12 == pytest.approx(row["ngspice"][f"{edge}_launched"], rel=0.005)


def ecsm_times(lib, cell, kind, slew, load):
    """The written ECSM waveform of the cell's one timing group at an off-grid point, bilinear by hand."""
    timing = group(group(lib, "cell", cell), "pin", "Y").all("timing")[0]
    table = timing.all(kind)[0]
    index_1 = liberty.numbers(table.attribute("index_1"))
    index_2 = liberty.numbers(table.attribute("index_2"))
    waves = table.all("ecsm_waveform_set")[0]
    fractions = liberty.numbers(waves.attribute("index_1"))
    rows = [liberty.numbers(row) for row in waves.attribute("values")]
    times = []
    for position in range(len(fractions)):
        grid = [[rows[i * len(index_2) + j][position] for j in range(len(index_2))] for i in range(len(index_1))]
        times.append(bilinear(index_1, index_2, grid, slew, load))
    return fractions, times


def reader_loads(lib, cell, edge, slew, load):
    """What an ECSM reader takes for the INVx1 receiver at one point, by our own interpolation: the driver's
    written transition at the load, the receiver's first value there, the make-up capacitor, and the upper
    load where the make-up capacitor plus the second value at the transition it gives meets itself."""
    transitions = written_table(lib, cell, "A", f"{edge}_transition")
    index_1, rows = receiver_models(group(group(lib, "cell", cell), "pin", "A"))[edge]
    transition = bilinear(*transitions, slew, load)
    first = linear(index_1, rows[RECEIVER_PARTS[0]], transition)
    makeup = load - first
    upper = makeup + linear(index_1, rows[RECEIVER_PARTS[1]], transition)
    for _ in range(50):
        upper_transition = bilinear(*transitions, slew, upper)
        second = linear(index_1, rows[RECEIVER_PARTS[1]], upper_transition)
        if abs(makeup + second - upper) <= 1e-9 * upper:
            break
        upper = makeup + second
    else:
        raise AssertionError(f"the upper load did not settle at {slew} ps, {load} fF")
    return {"transition": transition, "first": first, "makeup": makeup, "second": second, "upper": upper,
            "upper_transition": upper_transition}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_playback_against_ngspice_meas(edge, tmp_path):
    """The four runs of one INVx1 playback point at tt, written here and timed by ngspice's own .meas."""
    cell = "INVx1_ASAP7_75t_R"
    results = json.loads((BUILD / "playback" / "tt" / "R" / f"{cell}.json").read_text())
    found = next(entry for entry in results["groups"] if entry["edge"] == edge)
    point = next(row for row in found["points"] if row["point"] == "inner")
    parts = {part: {figure["name"]: figure for figure in point[part]}
             for part in ("figures", "waveform", "receiver", "nldm")}
    slew, load = point["slew"], point["load"]

    # the reader's loads against the written receiver model and transition table
    ecsm = library_ecsm()
    reader = reader_loads(ecsm, cell, edge, slew, load)
    for name in ("transition", "first", "makeup"):
        assert point["reader"][name] == pytest.approx(reader[name], rel=1e-6), (name, point["reader"])
    # the playback settles its upper load to 0.1%
    for name in ("second", "upper", "upper_transition"):
        assert point["reader"][name] == pytest.approx(reader[name], rel=1e-3), (name, point["reader"])

    # the reference: the driver on the written driver waveform, input edge opposite to its output's
    lib = library()
    receiver_load = liberty.numbers(group(lib, "lu_table_template", f"delay_{cell}").attribute("index_2"))[0]
    nldm_capacitance = float(group(group(lib, "cell", cell), "pin", "A").attribute(f"{edge}_capacitance"))
    driven = "fall" if edge == "rise" else "rise"
    pairs = waveform(lib, slew)
    start = 20.0
    zero = start + next(a + (0.5 - p) / (q - p) * (b - a) for (a, p), (b, q) in zip(pairs, pairs[1:]) if p <= 0.5 < q)

    # the playback: up to 50% at the point's load, above it at the upper load shifted to join at 50%, run on at
    # its end slopes to the rails
    fractions, lower = ecsm_times(ecsm, cell, f"{edge}_transition", slew, load)
    upper = ecsm_times(ecsm, cell, f"{edge}_transition", slew, reader["upper"])[1]
    middle = next(position for position, fraction in enumerate(fractions) if math.isclose(fraction, 0.5))
    shift = lower[middle] - upper[middle]
    times = lower[:middle + 1] + [time + shift for time in upper[middle + 1:]]
    head = times[0] - fractions[0] * (times[1] - times[0]) / (fractions[1] - fractions[0])
    tail = times[-1] + (1 - fractions[-1]) * (times[-1] - times[-2]) / (fractions[-1] - fractions[-2])
    played = [(head, 0.0)] + list(zip(times, fractions)) + [(tail, 1.0)]
    source = pwl("P", "play_in", edge, zero, played)

    lines = [pwl("A", "a", driven, start, pairs),
             f"XR1 vss vdd y ref_out {cell}", f"CR1 ref_out 0 {receiver_load}f",
             source, f"XR2 vss vdd play_in play_out {cell}", f"CR2 play_out 0 {receiver_load}f"]

    # the capacitor run: a second driver into the make-up capacitor and the receiver model, the first value on
    # the side of 50% that the edge leaves, copied onto a third receiver; each value is a capacitor to the node
    # clamped at 50% from the other side, so that it draws current on its own side only
    half = VDD / 2
    first, second = reader["first"] * 1e-15, reader["second"] * 1e-15
    below, above = (first, second) if edge == "rise" else (second, first)
    lines += [f"X2 vss vdd a cap_drive {cell}", f"CC cap_drive 0 {reader['makeup']}f",
              f"CLOW cap_drive cap_low {below!r}", f"BLOW cap_low 0 V=max(v(cap_drive), {half})",
              f"CHIGH cap_drive cap_high {above!r}", f"BHIGH cap_high 0 V=min(v(cap_drive), {half})",
              "ECOPY cap_in 0 cap_drive 0 1", f"XR3 vss vdd cap_in cap_out {cell}", f"CR3 cap_out 0 {receiver_load}f"]

    # the NLDM run: a third driver into the make-up capacitor and the NLDM pin capacitance, copied onto a fourth
    lines += [f"X3 vss vdd a nldm_drive {cell}", f"CN nldm_drive 0 {reader['makeup'] + nldm_capacitance}f",
              "ENLDM nldm_in 0 nldm_drive 0 1", f"XR4 vss vdd nldm_in nldm_out {cell}",
              f"CR4 nldm_out 0 {receiver_load}f"]
    other = "fall" if edge == "rise" else "rise"
    measures = []
    for run_name, into, out in (("reference", "y", "ref_out"), ("playback", "play_in", "play_out"),
                                ("capacitor", "cap_in", "cap_out"), ("nldm", "nldm_in", "nldm_out")):
        measures += [f"meas tran {run_name}_delay trig v({into}) val={half} {edge}=1 targ v({out}) val={half} "
                     f"{other}=1",
                     f"meas tran {run_name}_arrival trig v(a) val={half} {driven}=1 targ v({out}) val={half} "
                     f"{other}=1"]
    netlist = ROOT / "build" / "netlist" / "tt" / f"{cell}.sp"
    values = run(tmp_path, DECK.format(title=f"playback {cell} {edge}", card=KIT / "models/ngspice/7nm_TT.pm",
                                       netlist=netlist, vdd=VDD, temperature=TEMPERATURE, sources="\n".join(lines),
                                       nodes="vss vdd a y", cell=cell, load=reader["makeup"], stop=600,
                                       measures="\n".join(measures)))
    for name in ("delay", "arrival"):
        ours = {"reference": parts["figures"][name]["reference_ps"], "playback": parts["figures"][name]["playback_ps"],
                "capacitor": parts["waveform"][name]["reference_ps"], "nldm": parts["nldm"][name]["playback_ps"]}
        for run_name, figure in ours.items():
            assert values[f"{run_name}_{name}"] * 1e12 == pytest.approx(figure, rel=0.005, abs=0.1), (run_name, name)

        # the waveform's part and the receiver's part add up to the whole error
        whole = parts["figures"][name]["error_ps"]
        total = parts["waveform"][name]["error_ps"] + parts["receiver"][name]["error_ps"]
        assert abs(total - whole) <= 1e-9, (name, whole, total)


def library_ecsm(corner="tt"):
    return liberty.read(BUILD / "ecsm" / corner / f"baselinedrift_R_{corner}_ecsm.lib")


def test_playback_figures_tell_the_edges_apart():
    results = json.loads((BUILD / "playback" / "tt" / "R" / "INVx1_ASAP7_75t_R.json").read_text())
    arrivals = {entry["edge"]: next(figure["reference_ps"] for figure in entry["points"][0]["figures"]
                                    if figure["name"] == "arrival") for entry in results["groups"]}
    assert abs(arrivals["rise"] - arrivals["fall"]) > 0.02 * arrivals["fall"]


# The first-cell probe (scripts/playback_first_cell.py at 207fac9, on the CI sample built at dcdc172) found this
# arrival 2.51 ps early against 2.09 ps while both edges of an arc point shared one transient (design review R19).
# The first grid cell is now the gated first point of every group.
def test_playback_of_nor3_pin_c_at_the_first_grid_cell():
    results = json.loads((BUILD / "playback" / "ss_a10y" / "R" / "NOR3x1_ASAP7_75t_R.json").read_text())
    found = [group for group in results["groups"] if group["group"] == "C->Y/negative_unate/default/rise"]
    assert len(found) == 1, [group["group"] for group in results["groups"]]
    first = [row for row in found[0]["points"] if row["point"] == "first"]
    assert len(first) == 1, [row["point"] for row in found[0]["points"]]
    assert first[0]["passed"], playback.group_line(found[0])


NOR3 = "NOR3x1_ASAP7_75t_R"
# centre of the first grid cell, slew 5 to 10 ps and load 0.72 to 1.44 fF
FIRST_CELL = (math.sqrt(5 * 10), math.sqrt(0.72 * 1.44))
# the arc decks' window there before each edge had its own run: 1.33125 * slew + 2 * (delay + transition)
OLD_WINDOW = 100.0
SPOT = (30.13, 1.898)


def nor3_pin_c_rise(folder, corner, slew, load, gap=None):
    """ngspice's own delay (ps) of NOR3x1 pin C falling with A and B low, the output rising.

    Without a gap the run starts from the operating point with C high. With one, C starts low, rises at 10 ps
    and falls `gap` ps later in the same transient, as the arc decks did before each edge had its own run.
    """
    folder.mkdir()
    lib = library(corner)
    vdd, temperature = supply(lib)
    pairs = waveform(lib, slew)
    if gap is None:
        source = pwl("C", "c", "fall", 10.0, pairs, vdd=vdd)
    else:
        fall = " ".join(f"{10 + gap + time:.6f}p {(1 - fraction) * vdd:.6f}" for time, fraction in pairs)
        source = pwl("C", "c", "rise", 10.0, pairs, vdd=vdd)[:-1] + " " + fall + ")"
    sources = [source] + [pwl(pin, pin.lower(), None, 0, None, level=0, vdd=vdd) for pin in "AB"]
    netlist = ROOT / "build" / "netlist" / corner / f"{NOR3}.sp"
    measure = f"meas tran rise_delay trig v(c) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1"
    values = run(folder, DECK.format(title=f"{NOR3} {corner}", card=card(corner), netlist=netlist, vdd=vdd,
                                     temperature=temperature, sources="\n".join(sources),
                                     nodes=" ".join(subckt_ports(netlist, NOR3)).lower(), cell=NOR3, load=load,
                                     stop=300 + (gap or 0), measures=measure))
    return values["rise_delay"] * 1e12


def written_table(lib, cell, pin, kind):
    timings = [timing for timing in group(group(lib, "cell", cell), "pin", "Y").all("timing")
               if timing.attribute("related_pin").strip('"') == pin]
    assert len(timings) == 1, f"{cell}: {len(timings)} timing groups from pin {pin}"
    table = timings[0].all(kind)[0]
    return (liberty.numbers(table.attribute("index_1")), liberty.numbers(table.attribute("index_2")),
            [liberty.numbers(row) for row in table.attribute("values")])


@pytest.fixture(scope="module")
def nor3_first_cell(tmp_path_factory):
    slew, load = FIRST_CELL
    return nor3_pin_c_rise(tmp_path_factory.mktemp("nor3") / "rest", "ss_a10y", slew, load)


def test_nor3_pin_c_first_cell_from_the_operating_point(nor3_first_cell):
    summary = json.loads((BUILD / "checks" / "ss_a10y" / "R" / f"{NOR3}.json").read_text())
    entries = [entry for entry in summary["tables"]
               if entry["arc"].split()[0] == "C->Y" and entry["table"] == "cell_rise"]
    assert len(entries) == 1, [entry["arc"] for entry in entries]
    slew, load = FIRST_CELL
    rows = [row for row in entries[0]["results"]
            if math.isclose(row[0], slew, rel_tol=1e-6) and math.isclose(row[1], load, rel_tol=1e-6)]
    assert len(rows) == 1, f"no check point at slew {slew:.4f} ps, load {load:.4f} fF"
    ours = {"simulated": rows[0][3]}

    # a grid node after refinement also has its own run in the written table
    grid = summary["grid"]
    at_slew = [i for i, value in enumerate(grid["index_1"]) if math.isclose(value, slew, rel_tol=1e-6)]
    at_load = [j for j, value in enumerate(grid["index_2"]) if math.isclose(value, load, rel_tol=1e-6)]
    if at_slew and at_load:
        index_1, index_2, values = written_table(library("ss_a10y"), NOR3, "C", "cell_rise")
        assert index_1 == pytest.approx(grid["index_1"], rel=1e-4)
        assert index_2 == pytest.approx(grid["index_2"], rel=1e-4)
        ours["written"] = values[at_slew[0]][at_load[0]]

    for name, figure in ours.items():
        assert abs(figure - nor3_first_cell) <= 0.1, \
            f"ngspice from the operating point {nor3_first_cell:.3f} ps, our {name} value {figure:.3f} ps"


def test_nor3_pin_c_first_cell_differs_in_one_shared_transient(nor3_first_cell, tmp_path):
    """Both edges in one run, the second an old window after the first, must read more than 1 ps away, so
    that arc decks sharing one transient again would miss the comparison above."""
    slew, load = FIRST_CELL
    shared = nor3_pin_c_rise(tmp_path / "shared", "ss_a10y", slew, load, gap=OLD_WINDOW)
    assert abs(shared - nor3_first_cell) > 1.0, \
        f"both edges in one transient {shared:.3f} ps, from the operating point {nor3_first_cell:.3f} ps"


@pytest.mark.parametrize("corner", ["ss_a10y", "tt_a10y"])
def test_nor3_pin_c_spot_check_against_the_written_table(corner, tmp_path):
    slew, load = SPOT
    simulated = nor3_pin_c_rise(tmp_path / "rest", corner, slew, load)
    table = bilinear(*written_table(library(corner), NOR3, "C", "cell_rise"), slew, load)
    allowed = max(limits.CHECK_PERCENT / 100 * abs(simulated), limits.CHECK_FLOOR_PS)
    assert abs(table - simulated) <= allowed, (f"written table {table:.3f} ps, ngspice from the operating point "
                                               f"{simulated:.3f} ps, allowed {allowed:.3f} ps")


XOR2 = "XOR2xp5_ASAP7_75t_R"
# On the unrefined grid this lies in the cell from 10 to 20 ps and 2.88 to 5.76 fF, where the slowest state of
# the B default is A = 0 at 2.88 fF and A = 1 at 5.76 fF, and a random playback found its receiver delay 16%
# slow at ss_a10y (design review R21).
STATE_CHANGE_POINT = ("R21", 15.91, 4.003)


def split_line(group: dict) -> str:
    parts = []
    for row in group["points"]:
        for waveform_part, receiver_part in zip(row["waveform"], row["receiver"]):
            parts.append(f"{row['point']} {waveform_part['name']} waveform part {waveform_part['error_ps']:+.2f} ps, "
                         f"receiver part {receiver_part['error_ps']:+.2f} ps")
    return "; ".join(parts)


# A listed miss, which signoff/pending names in the group's left-out row. The grid is not refined here, because the
# group of the state that sets the delay passes at the group's state-change cells. On the CI sample built with the
# commit that added this case, it gave the receiver delay 30.00 ps against 25.78 ps (waveform part +4.55 ps,
# receiver part -0.34 ps) and the arrival 5.33 ps late, as design review R21 found. With the ECSM receiver model
# (the CI sample built at 017bfa3) it gives 31.93 against 25.72 ps (waveform part +5.60 ps, receiver part +0.60 ps)
# and the arrival 7.46 ps late.
@pytest.mark.xfail(strict=True, reason="the played waveform is a blend of two states' shapes here: receiver delay "
                   "31.93 against 25.72 ps, arrival 7.46 ps late; the group's ECSM set is left out")
def test_xor2_pin_b_default_fall_where_its_slowest_state_changes(monkeypatch):
    monkeypatch.chdir(ROOT)
    config = configs.load("config/sample.toml")
    config.cells, config.corners = ["XOR2xp5", "INVx1"], ["ss_a10y"]
    summaries = playback.run(config, kits.Kit.from_environment(), lambda line: None,
                             where=lambda index_1, index_2: [STATE_CHANGE_POINT], write=False, refine=False)
    found = [group for summary in summaries if summary["cell"] == XOR2 for group in summary["groups"]
             if (group["related_pin"], group["timing_sense"], group["when"], group["edge"])
             == ("B", "non_unate", None, "fall")]
    assert len(found) == 1, [group["key"] for summary in summaries for group in summary["groups"]]
    assert found[0]["passed"], f"{playback.group_line(found[0])}; {split_line(found[0])}"
