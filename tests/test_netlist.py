"""The netlist writer and reader."""
import pytest

from blueprint_cells import netlist
from blueprint_cells.layout import Unit


def units():
    return [Unit("xa1", "nfet", 2, 1, "S", "G", "D1", "B"), Unit("xa2", "nfet", 2, 1, "S", "G", "D1", "B"),
            Unit("xb", "pfet", 1.5, 2, "S", "G", "D2", "B")]


def test_writes_merged_lines_with_m_and_reads_them_back():
    text = netlist.subckt("cell", ["D1", "D2", "G", "S", "B"], units(), header=["a cell"])
    assert text.startswith("* a cell\n.subckt cell D1 D2 G S B\n")
    assert "xa1 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2" in text
    ports, devs = netlist.read_subckt(text, "cell")
    assert ports == ["D1", "D2", "G", "S", "B"]
    total = netlist.totals(devs)
    assert total[("sky130_fd_pr__nfet_g5v0d10v5", 1.0, "G", "B", ("D1", "S"))] == 4.0
    assert total[("sky130_fd_pr__pfet_g5v0d10v5", 2.0, "G", "B", ("D2", "S"))] == 1.5


def test_unmerged_keeps_one_line_per_unit():
    text = netlist.subckt("cell", ["D1"], units(), merge=False)
    assert text.count("sky130_fd_pr__") == 3


def test_totals_sum_m_and_swap_source_drain():
    devs = [("x1", ["D", "G", "S", "B"], "m", {"w": 1.0, "l": 1.0, "m": 3}),
            ("x2", ["S", "G", "D", "B"], "m", {"w": 2.0, "l": 1.0})]
    assert netlist.totals(devs) == {("m", 1.0, "G", "B", ("D", "S")): 5.0}


@pytest.mark.parametrize("name,ports", [("9cell", ["D1"]), ("cell", ["D1", "D1"]), ("cell", ["NOWHERE"])])
def test_writer_refuses(name, ports):
    with pytest.raises(netlist.NetlistError):
        netlist.subckt(name, ports, units())


@pytest.mark.parametrize("text", [
    "",                                                              # missing
    ".subckt other A\nx1 A A A A m w=1 l=1\n.ends\n",                # another cell
    ".subckt cell A\nr1 A 0 1k\n.ends\n",                            # not a subcircuit instance
    ".subckt cell A\nx1 A A A A m w=one l=1\n.ends\n",               # garbled number
    ".subckt cell A\nx1 m\n.ends\n",                                 # too few words
])
def test_reader_refuses_missing_or_garbled(text):
    with pytest.raises(netlist.NetlistError):
        netlist.read_subckt(text, "cell")


def test_reader_joins_continuation_lines():
    text = ".subckt cell A B\nx1 A B\n+ A A m w=1\n+ l=2 m=2\n.ends\n"
    (_, nets, model, params), = netlist.read_subckt(text, "cell")[1]
    assert nets == ["A", "B", "A", "A"] and model == "m" and params == {"w": 1.0, "l": 2.0, "m": 2.0}
