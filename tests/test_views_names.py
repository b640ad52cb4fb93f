"""Port names of every view of the arrays"""

import re
from pathlib import Path

import pytest

from onarow.primitives import plan
from onarow.views import ports, verilog
from test_lef import parse

ROOT = Path(__file__).resolve().parent.parent
SIZES = [(words, bits) for words in plan.COUNTS for bits in plan.COUNTS]


def verilog_ports(text, cell, powered=True):
    """The port names of a module header, with or without the supply pins under their define."""
    header = re.search(rf"^module {cell} \((.*?)^\);", text, re.MULTILINE | re.DOTALL)
    assert header, f"no module {cell}"
    names, skipping = [], False
    for line in header.group(1).splitlines():
        line = line.strip()
        if line.startswith("`ifdef"):
            skipping = not powered
            continue
        if line.startswith("`endif"):
            skipping = False
            continue
        if skipping:
            continue
        for word in re.split(r"[\s,]+", line):
            if word and word not in ("input", "output", "inout", "wire", "reg"):
                names.append(word)
    return names


def symbol_ports(text):
    return re.findall(r"^B 5 [^{]*\{name=(\S+) ", text, re.MULTILINE)


@pytest.fixture(scope="module")
def modules(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    print("writing the Verilog of every size into", folder, flush=True)
    for words, bits in SIZES:
        verilog.write(words, bits, folder)
    return folder


@pytest.mark.parametrize("words, bits", SIZES)
def test_verilog_ports_are_the_subckt_ports(modules, words, bits):
    cell, port_list = ports.array_ports(words, bits)
    text = (modules / f"{cell}.v").read_text()
    assert verilog_ports(text, cell) == port_list
    assert verilog_ports(text, cell, powered=False) == [port for port in port_list if port not in ("VDD", "VSS")]


@pytest.mark.parametrize("words, bits", plan.ARRAYS)
def test_listed_arrays_agree_in_every_view(modules, words, bits):
    cell = plan.array_name(words, bits)
    print("comparing the port names of", cell, flush=True)
    subckt = ports.read_ports(ROOT / "xschem" / f"{cell}.spice", cell)
    assert ports.array_ports(words, bits)[1] == subckt
    assert verilog_ports((modules / f"{cell}.v").read_text(), cell) == subckt
    assert list(parse((ROOT / "lef" / f"{cell}.lef").read_text())["pins"]) == subckt
    assert symbol_ports((ROOT / "xschem" / f"{cell}.sym").read_text()) == subckt


def test_name_check_sees_a_swap_and_a_bus():
    cell, port_list = ports.array_ports(8, 8)
    text = verilog.module_text(cell, port_list)
    swapped = text.replace("input  WE0, WE1,", "input  WE1, WE0,")
    bus = re.sub(r"input  WE0, WE1, WE2, WE3, WE4, WE5, WE6, WE7,", "input  [7:0] WE,", text)
    print("damaging the header of", cell, flush=True)
    assert swapped != text and bus != text
    assert verilog_ports(swapped, cell) != port_list
    assert verilog_ports(bus, cell) != port_list
