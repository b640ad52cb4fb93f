"""Characterisation decks"""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "onarow.limits.toml"

DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0)
WIDTH = 0.42
VDD = 1.2
VDS_LINEAR = 0.05
VGS_STEP = 0.005
VDS_RON_STOP = 0.01
VDS_RON_STEP = 0.0005
VDS_OP_RON = 0.001
STACK_SUPPLIES = (1.2, 1.0)

# gmin sits across the drain junction and adds to the drain current, and abstol
# bounds the error of every branch current. Off-currents here go down to 0.2 fA
# (nfet_01v8 at ss_n40), so both are set far below the benches' values.
GMIN = 1e-19
ABSTOL = 1e-20


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


class DeckError(Exception):
    pass


def corners(limits=LIMITS):
    """The corners of the specification, in its order."""
    path = Path(limits)
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DeckError(f"{path} is not TOML: {error}") from None
    rows = data.get("corner")
    if not rows:
        raise DeckError(f"{path} lists no corner")
    found = []
    for row in rows:
        try:
            found.append(Corner(row["name"], row["process"], float(row["temp"])))
        except (KeyError, TypeError, ValueError):
            raise DeckError(f"{path}: a corner lacks its name, process or temp: {row}") from None
    return found


def kit_file(name):
    """A file of the kit's combined ngspice folder under $PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeckError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / name
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    return path


def library():
    """The kit's combined model library, the same one that signoff loads for the benches."""
    return kit_file("sky130.lib.spice")


def check_device(device):
    if device not in DEVICES:
        raise DeckError(f"{device} is not one of the studied devices {', '.join(DEVICES)}")


def series_resistance(width=WIDTH):
    """Source plus drain resistance that the kit's nfet subcircuits put outside the BSIM4 instance."""
    squares = 0.14 / width
    sheet = 89.1 / width + 443.5
    return 2 * squares * sheet


def instance(name, drain, gate, source, device, length, width=WIDTH):
    # Diffusion of an unshared end contact, as Magic extracts it, and the model's own nrd and nrs
    return (f"{name} {drain} {gate} {source} 0 {device} W={width} L={length} "
            f"ad={width * 0.29:.5g} as={width * 0.29:.5g} pd={2 * (width + 0.29):.5g} "
            f"ps={2 * (width + 0.29):.5g}")


def header(title, corner, gmin):
    return [
        f"* {title}",
        f".lib {library()} {corner.process}",
        f".temp {corner.temp:g}",
        f".option gmin={gmin:g} abstol={ABSTOL:g} klu",
        "",
    ]


def model(device, index):
    return f"@m.xm{index}.m{device}"


def sweep_deck(device, corner, lengths=LENGTHS, gmin=GMIN):
    """Transfer curves in saturation and in the linear region, output curves near VDS = 0, and .op values."""
    check_device(device)
    lines = header(f"{device} at {corner.name}, L sweep at W = {WIDTH} um", corner, gmin)
    lines += [f"vd d 0 {VDD}", "vg g 0 0"]
    for index, length in enumerate(lengths):
        lines.append(f"va{index} d d{index} 0")
        lines.append(instance(f"xm{index}", f"d{index}", "g", "0", device, length))

    currents = " ".join(f"i(va{index})" for index in range(len(lengths)))
    thresholds = " ".join(f"{model(device, index)}[vth]" for index in range(len(lengths)))
    conductances = " ".join(f"{model(device, index)}[gds]" for index in range(len(lengths)))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* transfer curves at VDS = VDD and in the linear region",
        f"dc vg 0 {VDD} {VGS_STEP}",
        f"wrdata saturation.txt {currents}",
        f"alter vd dc={VDS_LINEAR}",
        f"dc vg 0 {VDD} {VGS_STEP}",
        f"wrdata linear.txt {currents}",
        "",
        "* output curves near VDS = 0 with the gate at VDD",
        f"alter vg dc={VDD}",
        f"dc vd 0 {VDS_RON_STOP} {VDS_RON_STEP}",
        f"wrdata output.txt {currents}",
        "",
        "* the model's own threshold and output conductance",
        f"alter vd dc={VDS_LINEAR}",
        "op",
        f"print {thresholds} > op_vth.txt",
        f"alter vd dc={VDS_OP_RON}",
        "op",
        f"print {conductances} > op_gds.txt",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stack_deck(device, corner, lengths=LENGTHS, supplies=STACK_SUPPLIES, gmin=GMIN):
    """Read stacks of two devices, read current with RWL and S high, leak with RWL low and S high."""
    check_device(device)
    lines = header(f"read stacks of {device} at {corner.name}", corner, gmin)
    lines += [f"vrbl rbl 0 {supplies[0]}", f"vhigh high 0 {supplies[0]}"]
    for index, length in enumerate(lengths):
        lines += [
            f"vr{index} rbl r{index} 0",
            instance(f"xra{index}", f"r{index}", "high", f"x{index}", device, length),
            instance(f"xrd{index}", f"x{index}", "high", "0", device, length),
            f"vl{index} rbl l{index} 0",
            instance(f"xla{index}", f"l{index}", "0", f"y{index}", device, length),
            instance(f"xld{index}", f"y{index}", "high", "0", device, length),
        ]

    currents = " ".join(f"i(vr{index}) i(vl{index})" for index in range(len(lengths)))
    lines += ["", ".control", "set num_threads=1"]
    for supply in supplies:
        lines += [
            f"alter vrbl dc={supply}",
            f"alter vhigh dc={supply}",
            "op",
            f"print {currents} > stack_{supply:g}.txt",
        ]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def discharge_deck(device, corner, length, capacitance, duration, gmin=GMIN):
    """An off device discharging a capacitor from VDD, a second way to the off-current."""
    check_device(device)
    lines = header(f"{device} L = {length} um discharging {capacitance:g} F at {corner.name}", corner, gmin)
    lines += [
        instance("xm0", "d", "0", "0", device, length),
        f"cd d 0 {capacitance:g}",
        f".ic v(d)={VDD}",
        "",
        ".control",
        "set num_threads=1",
        f"tran {duration / 50:g} {duration:g} uic",
        "let last = length(time) - 1",
        "let vend = v(d)[last]",
        "let tend = time[last]",
        "print vend tend > discharge.txt",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
