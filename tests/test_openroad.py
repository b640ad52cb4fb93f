"""Array macros in OpenROAD"""

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tests" / "cases" / "openroad_array.tcl"
TECH_LEF = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
SIZES = ["8x8", "9x15", "16x16"]
TIMEOUT = 60
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
OBS_LAYERS = {"li1", "met1", "met2", "met3"}
STATISTICS = ["macroGenAp", "macroValidPlanarAp", "macroValidViaAp", "macroNoAp"]

# Pins that the router finds no access point for when the met2 OBS stands 0.14 um from the pins
NO_ACCESS = {
    "8x8": ["WE0", "D0", "D7", "PRE_N"],
    "9x15": ["WE0", "D0", "Q14", "PRE_N"],
    "16x16": ["WE0", "WE15", "D0", "D15", "PRE_N"],
}

# Warnings that are let through, each with the text it must have
# ORD-2011 names the macro, but only because no Liberty file of the arrays exists yet and none is read here. It
# concerns timing, not the pins, size or layers of the LEF.
# DRT-0349 comes from the kit's technology LEF, whose LEF58_ENCLOSURE rules for mcon and via to via4 have no cut
# class. The router drops those rules for every design. They matter only for a via access point, and met1 and met3
# are obstructed over the signal pins of the arrays, so every access point found is planar on met2 (macroValidViaAp
# is 0).
HARMLESS = {
    "ORD-2011": re.compile(r"LEF master onarow_array8t_\d+x\d+ has no liberty cell\."),
    "DRT-0349": re.compile(r"LEF58_ENCLOSURE with no CUTCLASS is not supported\. Skipping for layer "
                           r"(mcon|via|via2|via3|via4)"),
}

MESSAGE = re.compile(r"\[(INFO|WARNING|ERROR) ([A-Z]+-\d+)\] (.*)")
REPORT = re.compile(r"onarow (\w+)(?: (.*))?")
STATISTIC = re.compile(r"#(\w[\w ]*?)\s*=\s*(\d+)")
TCL_ERROR = re.compile(r"Error: .*")
NO_ACCESS_MESSAGE = re.compile(r"No access point for array/(\S+) \((\S+)\)\.")
TOOL_TEXT = [re.compile(pattern) for pattern in (
    r"",
    r"(Units|Design|Die area|Number of [a-zA-Z ]+):\s+\S.*",
    r"\s+Layer \w+",
    r"\s+default via: \w+",
    r"Found \d+ macro blocks\.",
    r"Using \d+ tracks default min distance between IO pins\.",
)]


@dataclass
class Run:
    name: str
    code: int
    lines: list
    seconds: float = 0.0


@dataclass
class Report:
    code: int
    stages: set = field(default_factory=set)
    masters: list = field(default_factory=list)
    mterms: dict = field(default_factory=dict)
    pinboxes: dict = field(default_factory=dict)
    obs: list = field(default_factory=list)
    iterms: dict = field(default_factory=dict)
    placed: tuple = ()
    floorplan: tuple = ()
    noaccess: list = field(default_factory=list)
    router_noaccess: list = field(default_factory=list)
    access: dict = field(default_factory=dict)
    statistics: dict = field(default_factory=dict)
    warnings: list = field(default_factory=list)
    problems: list = field(default_factory=list)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def tech_lef(pdk_root):
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(pdk_root) / TECH_LEF
    if not path.is_file():
        pytest.fail(f"the technology LEF {path} is missing")
    return path


@pytest.fixture(scope="module")
def openroad():
    path = tool("openroad")
    version = subprocess.run([path, "-version"], capture_output=True, text=True, timeout=TIMEOUT,
                             stdin=subprocess.DEVNULL)
    print("openroad", version.stdout.strip(), flush=True)
    if version.returncode != 0 or not version.stdout.strip():
        pytest.fail(f"openroad -version exited with {version.returncode}: {version.stderr.strip()}")
    return path


@pytest.fixture(scope="module")
def tech():
    return tech_lef(os.environ.get("PDK_ROOT"))


def run_openroad(openroad, tech, stage, lef, top=None, folder=None):
    environment = dict(os.environ, ONAROW_STAGE=stage, ONAROW_TECH_LEF=str(tech), ONAROW_LEF=str(lef))
    if top is not None:
        environment["ONAROW_TOP"] = str(top)
    name = f"{stage} {Path(lef).name}"
    print("openroad", name, flush=True)
    start = time.monotonic()
    try:
        result = subprocess.run([openroad, "-exit", "-no_init", "-no_splash", str(SCRIPT)], cwd=folder,
                                env=environment, capture_output=True, text=True, timeout=TIMEOUT,
                                stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pytest.fail(f"openroad {name} did not finish in {TIMEOUT} s")
    seconds = time.monotonic() - start
    print(f"openroad {name} exited with {result.returncode} after {seconds:.2f} s", flush=True)
    return Run(name, result.returncode, (result.stdout + result.stderr).splitlines(), seconds)


# Parse the output

def read_report(run):
    """Every line of the run sorted into a Report; anything not understood goes into its problems."""
    report = Report(run.code)
    if run.code != 0:
        report.problems.append(f"openroad exited with {run.code}")
    for line in run.lines:
        message = MESSAGE.fullmatch(line)
        own = REPORT.fullmatch(line)
        statistic = STATISTIC.fullmatch(line)
        if message:
            read_message(report, *message.groups())
        elif own:
            try:
                read_own(report, own[1], (own[2] or "").split())
            except (ValueError, IndexError):
                report.problems.append(f"unparsed report line: {line}")
        elif statistic:
            report.statistics[statistic[1].replace(" ", "")] = int(statistic[2])
        elif TCL_ERROR.fullmatch(line):
            report.problems.append(f"Tcl error: {line}")
        elif not any(pattern.fullmatch(line) for pattern in TOOL_TEXT):
            report.problems.append(f"unparsed line: {line}")
    return report


def read_message(report, level, identifier, text):
    if level == "INFO":
        return
    if level == "WARNING":
        report.warnings.append((identifier, text))
        harmless = HARMLESS.get(identifier)
        if harmless is None or not harmless.fullmatch(text):
            report.problems.append(f"warning {identifier}: {text}")
        return
    missing = NO_ACCESS_MESSAGE.fullmatch(text)
    if identifier == "DRT-0073" and missing:
        report.router_noaccess.append(missing[1])
        return
    report.problems.append(f"error {identifier}: {text}")


def read_own(report, kind, words):
    if kind == "stage":
        if words[1] != "done":
            raise ValueError
        report.stages.add(words[0])
    elif kind == "master":
        name, master_type, width, height, x, y = words
        report.masters.append((name, master_type, int(width), int(height), int(x), int(y)))
    elif kind == "mterm":
        name, signal, direction = words
        report.mterms[name] = (signal, direction)
    elif kind == "pinbox":
        name, layer, *box = words
        report.pinboxes.setdefault(name, []).append((layer, tuple(int(value) for value in box)))
    elif kind == "obs":
        layer, *box = words
        report.obs.append((layer, tuple(int(value) for value in box)))
    elif kind == "iterm":
        if words[1] == "-":
            report.iterms[words[0]] = None
        else:
            name, net, signal = words
            report.iterms[name] = (net, signal)
    elif kind == "placed":
        status, orientation, *box = words
        report.placed = (status, orientation, *(int(value) for value in box))
    elif kind == "floorplan":
        report.floorplan = tuple(int(value) for value in words)
    elif kind == "noaccess":
        report.noaccess.append(words[0])
    elif kind == "access":
        name, signal, count = words
        report.access[name] = (signal, int(count))
    else:
        report.problems.append(f"the script reports {kind} {' '.join(words)}")


def show(run, report):
    for identifier, text in report.warnings:
        verdict = "harmless" if HARMLESS.get(identifier) and HARMLESS[identifier].fullmatch(text) else "NOT ALLOWED"
        print(f"  warning {identifier} ({verdict}): {text}", flush=True)
    for problem in report.problems:
        print("  problem:", problem, flush=True)


# Expected views

def verilog_ports(size):
    """{port: (direction, power)} of the behavioural module, in order."""
    text = (ROOT / "verilog" / f"onarow_array8t_{size}.v").read_text()
    header = re.search(rf"module onarow_array8t_{size} \((.*?)\n\);", text, re.DOTALL)
    assert header, f"no module header in verilog/onarow_array8t_{size}.v"
    ports, power = {}, False
    for line in header[1].splitlines():
        line = line.strip().lstrip(",").strip()
        if line == "`ifdef USE_POWER_PINS":
            power = True
        elif line == "`endif":
            power = False
        elif line:
            match = re.fullmatch(r"(input|output|inout)\s+(\w+(?:\s*,\s*\w+)*),?", line)
            assert match, f"cannot read the port line {line!r}"
            for name in re.split(r"\s*,\s*", match[2]):
                ports[name] = (match[1], power)
    return ports


def lef_size(text):
    match = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.MULTILINE)
    assert match, "the LEF has no SIZE"
    return round(float(match[1]) * 1000), round(float(match[2]) * 1000)


def write_top(path, cell, ports, power=False, buses=()):
    """A top module that instances the array as `array`, every pin on a top port of its lower-case name."""
    declarations, connections = [], []
    for name, (direction, supply) in ports.items():
        if supply and not power:
            continue
        if any(re.fullmatch(rf"{bus}\d+", name) for bus in buses):
            continue
        declarations.append(f"{direction} {name.lower()}")
        connections.append(f".{name}({name.lower()})")
    for bus in buses:
        width = sum(1 for name in ports if re.fullmatch(rf"{bus}\d+", name))
        declarations.append(f"input [{width - 1}:0] {bus.lower()}")
        connections.append(f".{bus}({bus.lower()})")
    port_text = ",\n    ".join(declarations)
    pin_text = ",\n        ".join(connections)
    path.write_text("// Top module written by tests/test_openroad.py\n"
                    f"module top (\n    {port_text}\n);\n\n"
                    f"    {cell} array (\n        {pin_text}\n    );\n\n"
                    "endmodule\n")
    return path


# Judge each stage

def read_problems(report, cell, ports, text):
    problems = list(report.problems)
    if "read" not in report.stages:
        problems.append("the read stage did not finish")
    width, height = lef_size(text)
    if report.masters != [(cell, "BLOCK", width, height, 0, 0)]:
        problems.append(f"the LEF gave the masters {report.masters}")
    if not re.search(rf"^\s*FOREIGN {cell} 0 0 ;", text, re.MULTILINE):
        problems.append("the LEF has no FOREIGN at 0 0")
    if list(report.mterms) != list(ports):
        problems.append(f"the master has the pins {list(report.mterms)}, the Verilog module {list(ports)}")
    for name, (direction, supply) in ports.items():
        if name not in report.mterms:
            continue
        layers = {layer for layer, _ in report.pinboxes.get(name, [])}
        boxes = [box for _, box in report.pinboxes.get(name, [])]
        if supply:
            expected = (SUPPLIES.get(name), "INOUT", {"met3"})
        else:
            expected = ("SIGNAL", direction.upper(), {"met2"})
        if (*report.mterms[name], layers) != expected:
            problems.append(f"{name} is {report.mterms[name]} on {sorted(layers)}, expected {expected}")
        if not supply and not any(box[0] == 0 or box[1] == 0 for box in boxes):
            problems.append(f"{name} reaches neither the left nor the bottom edge")
        if any(box[0] < 0 or box[1] < 0 or box[2] > width or box[3] > height for box in boxes):
            problems.append(f"{name} has a shape outside the outline")
    if {layer for layer, _ in report.obs} != OBS_LAYERS:
        problems.append(f"OBS on {sorted({layer for layer, _ in report.obs})}, expected {sorted(OBS_LAYERS)}")
    return problems


def link_problems(report, ports, power=False):
    problems = list(report.problems)
    if "link" not in report.stages:
        problems.append("the link stage did not finish")
    if sorted(report.iterms) != sorted(ports):
        problems.append(f"the instance has the pins {sorted(report.iterms)}, the Verilog module {sorted(ports)}")
    for name, net in report.iterms.items():
        expected = name.lower() if name not in SUPPLIES or power else name
        if net is None:
            problems.append(f"{name} of the instance is not connected")
        elif net[0] != expected:
            problems.append(f"{name} of the instance is on the net {net[0]}, expected {expected}")
    return problems


def place_problems(report):
    problems = list(report.problems)
    if "place" not in report.stages or "check_placement" not in report.stages:
        problems.append(f"the place stage did not finish (stages {sorted(report.stages)})")
        return problems
    if len(report.placed) != 6 or len(report.floorplan) != 6:
        problems.append("no placement report")
        return problems
    status, orientation, x0, y0, x1, y1 = report.placed
    die_width, die_height, margin_x, margin_y, site_width, row_height = report.floorplan
    if (status, orientation) != ("FIRM", "R0"):
        problems.append(f"the macro is {status} {orientation}")
    if x0 < margin_x or y0 < margin_y or x1 > die_width - margin_x or y1 > die_height - margin_y:
        problems.append(f"the macro at {report.placed[2:]} is not inside the core")
    if x0 % site_width or (y0 - margin_y) % row_height:
        problems.append(f"the macro at {x0} {y0} is off the site grid or the rows")
    for name in report.noaccess:
        problems.append(f"no access point for {name}")
    for name, (signal, count) in report.access.items():
        if signal == "SIGNAL" and count == 0 and name not in report.noaccess:
            problems.append(f"{name} has no access point")
    if not any(signal == "SIGNAL" for signal, _ in report.access.values()):
        problems.append("no access report")
    missing = [name for name in STATISTICS if name not in report.statistics]
    if missing:
        problems.append(f"pin_access printed no {', '.join(missing)}")
    if report.router_noaccess != report.noaccess:
        problems.append(f"the router found no access for {report.router_noaccess}, the script reports "
                        f"{report.noaccess}")
    return problems


def access_summary(size, report):
    counts = {name: count for name, (signal, count) in report.access.items() if signal == "SIGNAL"}
    if not counts:
        return f"{size}: no access report"
    reached = {name: count for name, count in counts.items() if count}
    least = min(reached, key=lambda name: (reached[name], name)) if reached else None
    statistics = ", ".join(f"{name} {report.statistics.get(name)}" for name in STATISTICS)
    return (f"{size}: {sum(counts.values())} access points on {len(reached)} of {len(counts)} signal pins, "
            f"least {reached.get(least)} at {least}, no access at {report.noaccess or 'none'}; {statistics}")


# LEF copies

def array_lef(size):
    return ROOT / "lef" / f"onarow_array8t_{size}.lef"


def without_pin(text, pin):
    changed, count = re.subn(rf"(?ms)^  PIN {pin}\n.*?^  END {pin}\n", "", text)
    assert count == 1, pin
    return changed


def rect_text(box):
    return "RECT " + " ".join(f"{value / 1000:.3f}" for value in box) + " ;"


def with_met2_clearance(text, clearance):
    """A copy whose met2 OBS is a blanket over the outline that keeps `clearance` nm from every signal pin."""
    pins = db.Region()
    for match in re.finditer(r"(?ms)^  PIN (\S+)\n(.*?)^  END \1\n", text):
        if match[1] in SUPPLIES:
            continue
        for box in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", match[2]):
            pins.insert(db.Box(*(round(float(value) * 1000) for value in box)))
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    outline = db.Region(db.Box(0, 0, round(float(size[1]) * 1000), round(float(size[2]) * 1000)))
    head, obs = text.split("  OBS\n")
    section = re.search(r"(?ms)^    LAYER met2 ;\n(.*?)(?=^    LAYER )", obs)
    kept = (outline - pins.sized(clearance)).merged()
    rects = "".join(f"      {rect_text((box.left, box.bottom, box.right, box.top))}\n"
                    for box in (polygon.bbox() for polygon in kept.decompose_trapezoids_to_region().each()))
    return head + "  OBS\n" + obs.replace(section[1], rects)


def pin_rect(text, pin):
    match = re.search(rf"(?ms)^  PIN {pin}\n.*?(RECT [^;]+;)", text)
    return match[1]


# Tool and kit

def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(pytest.fail.Exception, match="not on PATH"):
        tool("openroad")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing"):
        tech_lef(tmp_path / "nokit")
    with pytest.raises(pytest.fail.Exception, match="not set"):
        tech_lef("")


# Output parsing

def test_clean_output_is_read():
    run = Run("read", 0, ["[INFO ODB-0227] LEF file: x.lef, created 1 library cells",
                          "[WARNING ORD-2011] LEF master onarow_array8t_8x8 has no liberty cell.",
                          "onarow stage read done", "", "Units:                1000"])
    report = read_report(run)
    assert report.problems == []
    assert report.stages == {"read"}


@pytest.mark.parametrize("lines, code, problem", [
    (["onarow stage read done", "Segmentation fault"], 0, "unparsed line"),
    (["onarow stage read done", "onarow master onarow_array8t_8x8 BLOCK 1"], 0, "unparsed report line"),
    (["onarow stage read done"], 1, "exited with 1"),
    (["[WARNING ODB-0176] error: undefined layer (met9) referenced"], 0, "warning ODB-0176"),
    (["[WARNING ORD-2011] LEF master other_cell has no liberty cell."], 0, "warning ORD-2011"),
    (["[ERROR STA-0164] x.v line 1, syntax error"], 0, "error STA-0164"),
    (["Error: openroad_array.tcl, 12 DRT-0073"], 0, "Tcl error"),
    (["onarow pin_access failed DRT-0001"], 0, "the script reports pin_access"),
])
def test_bad_output_is_a_problem(lines, code, problem):
    report = read_report(Run("case", code, lines))
    print(report.problems, flush=True)
    assert any(problem in line for line in report.problems)


def test_missing_stage_is_a_problem():
    report = read_report(Run("case", 0, ["onarow stage read done"]))
    assert "the link stage did not finish" in link_problems(report, {})
    assert any("did not finish" in line for line in place_problems(report))


# The committed arrays

@pytest.mark.parametrize("size", SIZES)
def test_lef_is_read_clean(openroad, tech, tmp_path, size):
    cell = f"onarow_array8t_{size}"
    run = run_openroad(openroad, tech, "read", array_lef(size), folder=tmp_path)
    report = read_report(run)
    show(run, report)
    assert read_problems(report, cell, verilog_ports(size), array_lef(size).read_text()) == []


@pytest.mark.parametrize("power", [False, True], ids=["global_connect", "power_pins"])
@pytest.mark.parametrize("size", SIZES)
def test_top_links_every_pin(openroad, tech, tmp_path, size, power):
    cell = f"onarow_array8t_{size}"
    ports = verilog_ports(size)
    top = write_top(tmp_path / "top.v", cell, ports, power=power)
    run = run_openroad(openroad, tech, "link", array_lef(size), top, tmp_path)
    report = read_report(run)
    show(run, report)
    print(f"  {sum(1 for net in report.iterms.values() if net)} of {len(report.iterms)} pins connected",
          flush=True)
    assert link_problems(report, ports, power) == []


@pytest.mark.parametrize("size", SIZES)
def test_every_signal_pin_has_access(openroad, tech, tmp_path, size):
    top = write_top(tmp_path / "top.v", f"onarow_array8t_{size}", verilog_ports(size))
    run = run_openroad(openroad, tech, "place", array_lef(size), top, tmp_path)
    report = read_report(run)
    show(run, report)
    print(" ", access_summary(size, report), flush=True)
    assert place_problems(report) == []


@pytest.mark.parametrize("size", SIZES)
def test_wider_met2_clearance_gives_every_pin_access(openroad, tech, tmp_path, size):
    # A blanket of met2 OBS 0.28 um clear of every signal pin, the kit's spacing to metal wider than 3 um,
    # leaves every pin an access point, as the committed LEF does.
    lef = tmp_path / f"onarow_array8t_{size}.lef"
    lef.write_text(with_met2_clearance(array_lef(size).read_text(), 280))
    top = write_top(tmp_path / "top.v", f"onarow_array8t_{size}", verilog_ports(size))
    run = run_openroad(openroad, tech, "place", lef, top, tmp_path)
    report = read_report(run)
    show(run, report)
    print(" ", access_summary(size, report), flush=True)
    assert place_problems(report) == []


def test_narrow_clearance_copy_loses_access(openroad, tech, tmp_path):
    # At the narrow spacing of 0.14 um the router finds no access point on these pins, which sit between two
    # pieces of OBS wider than 3 um, as the first LEF files did.
    lef = tmp_path / "onarow_array8t_8x8.lef"
    lef.write_text(with_met2_clearance(array_lef("8x8").read_text(), 140))
    top = write_top(tmp_path / "top.v", "onarow_array8t_8x8", verilog_ports("8x8"))
    report = read_report(run_openroad(openroad, tech, "place", lef, top, tmp_path))
    assert report.noaccess == NO_ACCESS["8x8"]


# Netlists and LEF files that must fail

@pytest.fixture
def top_8x8(tmp_path):
    return tmp_path / "top.v", "onarow_array8t_8x8", verilog_ports("8x8")


def test_bus_port_fails_to_link(openroad, tech, tmp_path, top_8x8):
    path, cell, ports = top_8x8
    write_top(path, cell, ports, buses=("WE",))
    assert ".WE(we)" in path.read_text()
    report = read_report(run_openroad(openroad, tech, "link", array_lef("8x8"), path, tmp_path))
    problems = link_problems(report, ports)
    print(problems, flush=True)
    assert any("STA-0201" in line and "port WE not found" in line for line in problems)
    assert "WE0 of the instance is not connected" in problems


def test_wrong_pin_name_fails_to_link(openroad, tech, tmp_path, top_8x8):
    path, cell, ports = top_8x8
    write_top(path, cell, ports)
    path.write_text(path.read_text().replace(".RE3(re3)", ".RE_3(re3)"))
    report = read_report(run_openroad(openroad, tech, "link", array_lef("8x8"), path, tmp_path))
    problems = link_problems(report, ports)
    print(problems, flush=True)
    assert any("port RE_3 not found" in line for line in problems)
    assert "RE3 of the instance is not connected" in problems


def test_lef_without_a_pin_fails_to_link(openroad, tech, tmp_path, top_8x8):
    path, cell, ports = top_8x8
    write_top(path, cell, ports)
    lef = tmp_path / "onarow_array8t_8x8.lef"
    lef.write_text(without_pin(array_lef("8x8").read_text(), "RE3"))
    report = read_report(run_openroad(openroad, tech, "link", lef, path, tmp_path))
    problems = link_problems(report, ports)
    print(problems, flush=True)
    assert any("port RE3 not found" in line for line in problems)
    report = read_report(run_openroad(openroad, tech, "read", lef, folder=tmp_path))
    assert any("the master has the pins" in line for line in read_problems(report, cell, ports, lef.read_text()))


def test_pin_on_unknown_layer_fails_to_read(openroad, tech, tmp_path):
    text = array_lef("8x8").read_text()
    lef = tmp_path / "onarow_array8t_8x8.lef"
    lef.write_text(re.sub(r"(?ms)(^  PIN Q3\n.*?LAYER) met2", r"\1 met9", text))
    report = read_report(run_openroad(openroad, tech, "read", lef, folder=tmp_path))
    problems = read_problems(report, "onarow_array8t_8x8", verilog_ports("8x8"), lef.read_text())
    print(problems, flush=True)
    assert any("ODB-0176" in line for line in problems)
    assert any(line.startswith("Q3 is") for line in problems)


def test_obs_on_met4_fails_to_read(openroad, tech, tmp_path):
    text = array_lef("8x8").read_text()
    lef = tmp_path / "onarow_array8t_8x8.lef"
    lef.write_text(text.replace("  OBS\n", "  OBS\n    LAYER met4 ;\n      RECT 0.000 0.000 1.000 1.000 ;\n", 1))
    report = read_report(run_openroad(openroad, tech, "read", lef, folder=tmp_path))
    problems = read_problems(report, "onarow_array8t_8x8", verilog_ports("8x8"), lef.read_text())
    print(problems, flush=True)
    assert any(line.startswith("OBS on") for line in problems)


@pytest.mark.parametrize("width, accessible", [(140, True), (130, False)])
def test_pin_at_and_below_met2_width(openroad, tech, tmp_path, width, accessible):
    # Start from the copy with the wider clearance, so that Q3 is the only pin that can fail. Centre the narrowed
    # pin on a met2 track, because the router warns about a pin that no track passes through (DRT-0419). The macro
    # sits on the 0.46 um site grid of a die at 0 0, so its met2 tracks are at 0.23 um plus a multiple of 0.46 um.
    text = with_met2_clearance(array_lef("8x8").read_text(), 280)
    old = pin_rect(text, "Q3")
    x0, y0, x1, y1 = (round(float(value) * 1000) for value in old.split()[1:5])
    centre = 230 + round(((x0 + x1) / 2 - 230) / 460) * 460
    text = text.replace(old, rect_text((centre - width // 2, y0, centre + width - width // 2, y1)), 1)
    lef = tmp_path / "onarow_array8t_8x8.lef"
    lef.write_text(text)
    top = write_top(tmp_path / "top.v", "onarow_array8t_8x8", verilog_ports("8x8"))
    report = read_report(run_openroad(openroad, tech, "place", lef, top, tmp_path))
    problems = place_problems(report)
    print(problems, flush=True)
    assert problems == ([] if accessible else ["no access point for Q3"])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "OpenROAD's pin access ignores met2 OBS that lies on a pin of the same macro, so a pin buried under OBS still "
    "gets access points; the OBS clearance test of tests/test_lef.py is the check for this"))
def test_pin_under_obs_has_no_access(openroad, tech, tmp_path):
    text = with_met2_clearance(array_lef("8x8").read_text(), 280)
    rect = pin_rect(text, "Q3")
    head, obs = text.split("  OBS\n")
    lef = tmp_path / "onarow_array8t_8x8.lef"
    lef.write_text(head + "  OBS\n" + obs.replace("    LAYER met2 ;\n", f"    LAYER met2 ;\n      {rect}\n", 1))
    top = write_top(tmp_path / "top.v", "onarow_array8t_8x8", verilog_ports("8x8"))
    report = read_report(run_openroad(openroad, tech, "place", lef, top, tmp_path))
    print(report.access.get("Q3"), flush=True)
    assert "no access point for Q3" in place_problems(report)
