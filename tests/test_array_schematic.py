"""Array schematic netlists"""

import importlib.util
from collections import Counter
from pathlib import Path

import pytest

from onarow.primitives import plan, wordline

ROOT = Path(__file__).resolve().parent.parent
SIZES = [(8, 8), (9, 15), (16, 16)]


def load_array_script():
    # loaded by path, because the script shares its name with Python's array module
    spec = importlib.util.spec_from_file_location("array_netlist", ROOT / "xschem" / "array.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


def array_block(text, cell):
    """The port list and the instance cards of the array's own subcircuit."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {cell} "))
    end = lines.index(".ends", start)
    ports = lines[start].split()[2:]
    instances = {line.split()[0]: line.split()[1:] for line in lines[start + 1:end]}
    assert len(instances) == end - start - 1, "two instances share a name"
    return ports, instances


def test_signed_off_sizes():
    print("comparing the script's sizes with the signed-off arrays", flush=True)
    assert list(plan.ARRAYS) == SIZES


@pytest.mark.parametrize("words, bits", SIZES)
def test_port_order(words, bits):
    script = load_array_script()
    cell = f"onarow_array8t_{words}x{bits}"
    print("reading the ports of", cell, flush=True)
    ports, _ = array_block(script.array_netlist(words, bits), cell)
    expected = ([f"WE{word}" for word in range(words)] + [f"RE{word}" for word in range(words)]
                + [f"D{bit}" for bit in range(bits)] + [f"Q{bit}" for bit in range(bits)] + ["PRE_N", "VDD", "VSS"])
    assert ports == expected


@pytest.mark.parametrize("words, bits", SIZES)
def test_instance_counts_per_kind(words, bits):
    script = load_array_script()
    cell = f"onarow_array8t_{words}x{bits}"
    print("counting the instances of", cell, flush=True)
    _, instances = array_block(script.array_netlist(words, bits), cell)
    kinds = Counter(pins[-1] for pins in instances.values())
    expected = Counter({
        "onarow_bitcell8t": words * bits,
        "onarow_dummy_edge": 2 * (bits + 2) + 2 * words,
        "onarow_read_inverter": bits,
        "onarow_precharge": bits,
        "sky130_fd_sc_hd__buf_4": words + bits,
        "sky130_fd_sc_hd__inv_4": bits,
    })
    expected[wordline.READ_DRIVER.name] += words + 1
    assert kinds == expected


@pytest.mark.parametrize("words, bits", [(9, 15)])
def test_instances_connect_as_the_contract_says(words, bits):
    script = load_array_script()
    cell = f"onarow_array8t_{words}x{bits}"
    print("checking every instance of", cell, "against the contract", flush=True)
    _, instances = array_block(script.array_netlist(words, bits), cell)
    expected = {}
    for word in range(words):
        for bit in range(bits):
            expected[f"X{word}_{bit}"] = (f"WWL{word} RWL{word} WBL{bit} WBLB{bit} RBL{bit} VDD VSS "
                                          "onarow_bitcell8t")
        expected[f"XW{word}"] = f"WE{word} VSS VSS VDD VDD WWL{word} sky130_fd_sc_hd__buf_4"
        expected[f"XR{word}"] = f"RE{word} VSS VSS VDD VDD RWL{word} {wordline.READ_DRIVER.name}"
    for index in range(2 * (bits + 2) + 2 * words):
        expected[f"XD{index}"] = "VDD VSS onarow_dummy_edge"
    for bit in range(bits):
        expected[f"XI{bit}"] = f"RBL{bit} Q{bit} VDD VSS onarow_read_inverter"
        expected[f"XP{bit}"] = f"PRE_NB Q{bit} RBL{bit} VDD onarow_precharge"
        expected[f"XB{bit}"] = f"D{bit} VSS VSS VDD VDD WBL{bit} sky130_fd_sc_hd__buf_4"
        expected[f"XN{bit}"] = f"D{bit} VSS VSS VDD VDD WBLB{bit} sky130_fd_sc_hd__inv_4"
    expected["XPRE"] = f"PRE_N VSS VSS VDD VDD PRE_NB {wordline.READ_DRIVER.name}"
    assert {name: " ".join(pins) for name, pins in instances.items()} == expected


@pytest.mark.parametrize("words, bits", SIZES)
def test_kit_cells_are_named_not_included(words, bits):
    script = load_array_script()
    print("listing the subcircuits written into", f"onarow_array8t_{words}x{bits}", flush=True)
    text = script.array_netlist(words, bits)
    defined = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert defined == ["onarow_dummy_edge", f"onarow_array8t_{words}x{bits}"]
    assert not any(line.lower().startswith((".include", ".lib")) for line in text.splitlines())


@pytest.mark.parametrize("words, bits", SIZES)
def test_committed_netlist_equals_a_fresh_run(tmp_path, words, bits):
    script = load_array_script()
    committed = ROOT / "xschem" / f"onarow_array8t_{words}x{bits}.spice"
    print("comparing", committed.name, "with a fresh run of xschem/array.py", flush=True)
    assert committed.is_file(), f"{committed} is missing"
    fresh = script.write_array(words, bits, folder=tmp_path)
    assert fresh.read_text() == committed.read_text()
    assert fresh.read_text().splitlines()[0] == f"* onarow_array8t_{words}x{bits}, generated by xschem/array.py"


@pytest.mark.parametrize("counts", [["7", "8"], ["8", "7"], ["17", "16"], ["16", "17"], ["9.5", "9"], ["9", "9.5"]])
def test_script_refuses_a_size_and_writes_nothing(capsys, counts):
    script = load_array_script()
    folder = ROOT / "xschem"
    before = sorted(path.name for path in folder.iterdir())
    print("running xschem/array.py", *counts, flush=True)
    assert script.main(counts) == 1
    assert "from 8 to 16" in capsys.readouterr().err
    assert sorted(path.name for path in folder.iterdir()) == before


@pytest.mark.parametrize("words, bits", [(7, 8), (17, 16), ("9.5", 9), (9, "9.5")])
def test_refused_size_leaves_no_file(tmp_path, words, bits):
    script = load_array_script()
    print("writing an array of", words, "by", bits, "into", tmp_path, flush=True)
    with pytest.raises(plan.SizeError, match="from 8 to 16"):
        script.write_array(words, bits, folder=tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("counts", [["9"], ["9", "15", "2"]])
def test_script_refuses_a_wrong_argument_count(capsys, counts):
    script = load_array_script()
    print("running xschem/array.py", *counts, flush=True)
    assert script.main(counts) == 1
    assert "from 8 to 16" in capsys.readouterr().err
