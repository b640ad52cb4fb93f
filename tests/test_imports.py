"""Import order of the views"""

import ast
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "onarow" / "views"
EXPECTED_VIEWS = {"lef", "ports", "symbol", "verilog"}
TILER = "onarow.tiler"

# Scripts that onarow.views.ports loads by path, and the scripts that they import in turn
VIEW_SCRIPTS = [ROOT / "xschem" / name for name in ("array.py", "core.py", "tile.py")]


def view_modules():
    names = sorted(path.stem for path in VIEWS.glob("*.py") if path.stem != "__init__")
    assert EXPECTED_VIEWS <= set(names), f"onarow/views lacks {sorted(EXPECTED_VIEWS - set(names))}"
    return [f"onarow.views.{name}" for name in names]


def loaded_modules(code):
    """The names in sys.modules after code runs in a fresh interpreter, which must finish cleanly."""
    code += "\nimport sys\nprint('\\n'.join(sorted(sys.modules)))\n"
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return set(result.stdout.split())


def tiler_names(path, package=None):
    """Every import of the tiler and every string that names it in one file."""
    tree = ast.parse(path.read_text(), filename=str(path))
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            module = node.module or ""
            if node.level:
                # resolve a relative import against the file's own package
                assert package, f"{path.name} has a relative import outside a package"
                base = package.split(".")[:len(package.split(".")) - node.level + 1]
                module = ".".join(base + ([module] if module else []))
            names = [module] + [f"{module}.{alias.name}" for alias in node.names]
        elif isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name):
            names = [f"{node.value.id}.{node.attr}"]
        elif isinstance(node, ast.Constant) and isinstance(node.value, str):
            names = [node.value]
        else:
            continue
        found += [f"{path.name}:{node.lineno}: {name}" for name in names if TILER in name]
    return found


@pytest.mark.parametrize("module", view_modules())
def test_view_loads_without_the_tiler(module):
    print("importing", module, "in a fresh interpreter", flush=True)
    loaded = loaded_modules(f"import {module}")
    assert module in loaded
    assert TILER not in loaded, f"{module} loads {TILER}"


def test_array_script_loads_without_the_tiler():
    print("loading xschem/array.py through the views and typing out a 10 by 12 module", flush=True)
    loaded = loaded_modules("from onarow.views import ports, verilog\n"
                            "ports.array_script()\n"
                            "ports.array_ports(10, 12)\n"
                            "verilog.module_of(10, 12)\n")
    assert {"core", "tile"} <= loaded, "the array script no longer loads xschem/core.py"
    assert TILER not in loaded, f"the array script loads {TILER}"


def test_tiler_loads_without_the_views():
    print("importing", TILER, "in a fresh interpreter", flush=True)
    loaded = loaded_modules(f"import {TILER}")
    assert TILER in loaded
    assert not sorted(name for name in loaded if name.startswith("onarow.views")), f"{TILER} loads the views"


def test_views_and_their_scripts_name_no_tiler():
    files = sorted(VIEWS.glob("*.py"))
    assert EXPECTED_VIEWS <= {path.stem for path in files}
    found = []
    for path in files:
        print("reading the imports of", path.relative_to(ROOT), flush=True)
        found += tiler_names(path, "onarow.views")
    for path in VIEW_SCRIPTS:
        print("reading the imports of", path.relative_to(ROOT), flush=True)
        found += tiler_names(path)
    assert not found, "\n".join(found)
