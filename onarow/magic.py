"""Device cells from Magic's sky130 generators"""

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

# Smallest W and L (um) that each model supports
MODELS = {
    "sky130_fd_pr__nfet_01v8": (0.42, 0.15),
    "sky130_fd_pr__nfet_01v8_lvt": (0.42, 0.15),
    "sky130_fd_pr__pfet_01v8": (0.42, 0.15),
    "sky130_fd_pr__pfet_01v8_lvt": (0.42, 0.35),
    "sky130_fd_pr__pfet_01v8_hvt": (0.42, 0.15),
}

GRID_UM = 0.005
TIMEOUT_S = 120


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    cell: str
    gds: Path


def kit_setup(kit=None):
    """Return the kit name and its magicrc, or raise before Magic runs."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set, so the kit's magicrc can't be found")
    kit = kit or os.environ.get("PDK") or "sky130A"
    if not re.fullmatch(r"sky130[A-Z]", kit):
        raise DeviceError(f"kit {kit!r} is not a sky130 kit; Onarow draws for sky130A")
    rc = Path(root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not rc.is_file():
        raise DeviceError(f"kit {kit!r} has no magicrc under $PDK_ROOT ({rc.name} missing)")
    return kit, rc


def check_size(model, w, l):
    if model not in MODELS:
        raise DeviceError(f"unknown device {model!r}; known: {', '.join(sorted(MODELS))}")
    w_min, l_min = MODELS[model]
    for name, value, least in (("W", w, w_min), ("L", l, l_min)):
        if not isinstance(value, (int, float)) or value != value:
            raise DeviceError(f"{model}: {name} = {value!r} is not a number")
        if value < least - 1e-9:
            raise DeviceError(f"{model}: {name} = {value} um is below the model's minimum of {least} um")
        if abs(round(value / GRID_UM) * GRID_UM - value) > 1e-9:
            raise DeviceError(f"{model}: {name} = {value} um is off the {GRID_UM} um grid")


def tcl_script(model, w, l, gds_name):
    # Gate contacts, guard ring and metal are drawn by the primitives, so the generator gives
    # the bare device with li1 on its source and drain contacts.
    parameters = f"w {w:.3f} l {l:.3f} m 1 nf 1 guard 0 topc 0 botc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0"
    return "\n".join([
        f"set cell [magic::gencell_makecell sky130::{model} {parameters}]",
        'puts "ONAROW_CELL $cell"',
        "load $cell",
        f"gds write {gds_name}",
        "quit -noprompt",
        "",
    ])


def device(model, w, l, out_dir, kit=None):
    """Generate one device and return it with the path of its own GDS in out_dir."""
    check_size(model, w, l)
    kit, rc = kit_setup(kit)
    if shutil.which("magic") is None:
        raise DeviceError("magic is not on PATH")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory(prefix="onarow_magic_") as work:
        work = Path(work)
        (work / "device.tcl").write_text(tcl_script(model, w, l, "device.gds"))
        try:
            run = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "device.tcl"],
                cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired as error:
            raise DeviceError(f"magic did not finish {model} within {TIMEOUT_S} s") from error
        found = re.search(r"^ONAROW_CELL (\S+)$", run.stdout, re.M)
        made = work / "device.gds"
        if run.returncode != 0 or not found or not made.is_file() or made.stat().st_size == 0:
            tail = "\n".join((run.stdout + run.stderr).splitlines()[-15:])
            raise DeviceError(f"magic failed to generate {model} W={w} L={l}:\n{tail}")
        cell = found.group(1)
        target = out_dir / f"{cell}.gds"
        partial = target.with_suffix(".gds.part")
        shutil.copyfile(made, partial)
        partial.replace(target)
    return Device(model, w, l, cell, target)
