import os
from pathlib import Path

import pytest

from baselinedrift import netlist

CASES = Path(__file__).parent / "cases" / "netlist"


def kit_text(flavour="R"):
    return (Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.sp").read_text()


def test_inverter_cut_from_kit():
    text = netlist.cell_netlist(kit_text(), "INVx1_ASAP7_75t_R")
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("NM")]
    assert len(devices) == 2
    assert not any("W=" in line for line in lines)
    assert any("nfin=3" in line for line in devices)

    heads = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    assert heads[-1] == "INVx1_ASAP7_75t_R"
    assert set(heads[:-1]) == {"PM_INVx1_ASAP7_75t_R%A", "PM_INVx1_ASAP7_75t_R%Y"}


def test_only_transistor_lines_change():
    source = kit_text()
    block = netlist.subcircuits(source)["nor3x1_asap7_75t_r"]
    cut = netlist.cell_netlist(source, "NOR3x1_ASAP7_75t_R")
    original = [line for line in block if not line.startswith("M")]
    assert all(line in cut.splitlines() for line in original)


def test_width_on_continuation_line_is_dropped():
    text = netlist.cell_netlist((CASES / "wrapped.sp").read_text(), "WRAP")
    assert "W=" not in text
    assert "NM0 N_M0_d" in text and "NM1 N_M1_d" in text
    assert "UNUSED" not in text
    assert "+ nfin=3 $X=0.071 $Y=0.027" in text


def test_ports_by_what_they_reach():
    ports = netlist.ports((CASES / "wrapped.sp").read_text(), "WRAP")
    assert ports.order == ["VSS", "VDD", "A", "Y"]
    assert ports.inputs == ["A"] and ports.outputs == ["Y"]

    kit = netlist.ports(kit_text(), "XOR2xp5_ASAP7_75t_R")
    assert kit.inputs == ["A", "B"] and kit.outputs == ["Y"]


def test_port_reaching_nothing_fails():
    with pytest.raises(netlist.NetlistError, match="port Z"):
        netlist.ports((CASES / "floating_port.sp").read_text(), "FLOAT")


def test_missing_cell_fails():
    with pytest.raises(netlist.NetlistError, match="nokit_cell"):
        netlist.cell_netlist((CASES / "wrapped.sp").read_text(), "nokit_cell")


def test_unterminated_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.subcircuits((CASES / "unterminated.sp").read_text(), "unterminated.sp")


def test_missing_child_fails():
    text = (CASES / "wrapped.sp").read_text().replace(".subckt PM_WRAP%Y", ".subckt PM_GONE%Y")
    with pytest.raises(netlist.NetlistError, match="pm_wrap%y"):
        netlist.cell_netlist(text, "WRAP")


def test_write_keeps_unchanged_file(tmp_path):
    path = tmp_path / "tt" / "WRAP.sp"
    netlist.write(path, "body\n", "WRAP", Path("wrapped.sp"))
    stamp = path.stat().st_mtime_ns
    netlist.write(path, "body\n", "WRAP", Path("wrapped.sp"))
    assert path.stat().st_mtime_ns == stamp
    assert path.read_text().startswith("* WRAP cut from wrapped.sp")
