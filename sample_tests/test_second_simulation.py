"""Figures of the built sample against a second ngspice run with ngspice's own measurements."""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from baselinedrift import liberty

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sample"
KIT = Path(os.environ["PDK_ROOT"]) / "asap7"
VDD = 0.7

DECK = """* second simulation {title}
.include "{card}"
.include "{netlist}"
.temp 25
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


def pwl(name, node, edge, start, pairs, level=None):
    if level is not None:
        return f"V{name} {node} 0 {level * VDD}"
    points = ["0 " + ("0" if edge == "rise" else f"{VDD}")]
    for time, fraction in pairs:
        value = fraction if edge == "rise" else 1 - fraction
        points.append(f"{start + time:.6f}p {value * VDD:.6f}")
    return f"V{name} {node} 0 pwl(" + " ".join(points) + ")"


def run(tmp_path, text):
    (tmp_path / ".spiceinit").write_text(f"osdi {KIT / 'models/osdi/bsimcmg.osdi'}\n")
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
                                       vdd=VDD, sources=source, nodes="vss vdd a y", cell=cell, load=y,
                                       stop=800, measures=measures))
    assert values["rise_delay"] * 1e12 == pytest.approx(ours_rise, rel=0.005, abs=0.1)
    assert values["fall_delay"] * 1e12 == pytest.approx(ours_fall, rel=0.005, abs=0.1)


def test_xor_input_capacitance(tmp_path):
    cell = "XOR2xp5_ASAP7_75t_R"
    lib = library()
    pin = group(group(lib, "cell", cell), "pin", "B")
    written = {"rise": float(pin.attribute("rise_capacitance")), "fall": float(pin.attribute("fall_capacitance"))}

    # both sensitising states of B (A low and A high); the written value is the larger
    slew = 40.0
    pairs = waveform(lib, slew)
    netlist = ROOT / "build" / "netlist" / "tt" / f"{cell}.sp"
    charges = {"rise": [], "fall": []}
    for level in (0, 1):
        source = pwl("B", "b", "rise", 10.0, pairs)
        fall = " ".join(f"{600 + time:.6f}p {(1 - fraction) * VDD:.6f}" for time, fraction in pairs)
        source = source[:-1] + " " + fall + ")"
        sources = source + "\n" + pwl("A", "a", None, 0, None, level=level)
        measures = "\n".join(["meas tran q_rise integ i(vb) from=10p to=600p",
                              "meas tran q_fall integ i(vb) from=600p to=1200p"])
        folder = tmp_path / f"a{level}"
        folder.mkdir()
        values = run(folder, DECK.format(title=cell, card=KIT / "models/ngspice/7nm_TT.pm", netlist=netlist,
                                         vdd=VDD, sources=sources, nodes="vss vdd a b y", cell=cell, load=0.72,
                                         stop=1200, measures=measures))
        charges["rise"].append(-values["q_rise"] / VDD * 1e15)
        charges["fall"].append(values["q_fall"] / VDD * 1e15)
    for edge in ("rise", "fall"):
        assert max(charges[edge]) == pytest.approx(written[edge], rel=0.01)
