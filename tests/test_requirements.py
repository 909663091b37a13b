# ==============================================================================
# test_requirements.py    Third-party imports against requirements.txt
# ==============================================================================

import ast
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ("benches", "channel", "flow", "model", "tests")

# import names whose package on PyPI has another name
DISTRIBUTION = {"cocotb_tools": "cocotb"}


def imported_modules(source):
    """Top-level names of every absolute import in a Python source."""
    names = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names.add(node.module.split(".")[0])
    return names


def local_modules(root):
    """Modules and packages of the project itself, found by file name."""
    names = {path.stem for folder in FOLDERS for path in (root / folder).rglob("*.py")}
    return names | {path.parent.name for path in root.rglob("__init__.py")}


def required(text):
    """Distribution names of a requirements file, lower case."""
    names = set()
    for line in text.splitlines():
        line = line.split("#")[0].strip()
        if line:
            match = re.match(r"[A-Za-z0-9_.-]+", line)
            if not match:
                raise ValueError(f"unreadable requirement: {line}")
            names.add(match[0].lower().replace("_", "-"))
    return names


def missing(sources, local, requirements):
    third_party = set()
    for source in sources:
        third_party |= imported_modules(source)
    third_party -= set(sys.stdlib_module_names) | local
    return sorted(name for name in third_party
                  if DISTRIBUTION.get(name, name).lower().replace("_", "-") not in requirements)


# ------------------------------------------------------------------------------
# Project
# ------------------------------------------------------------------------------

def test_every_import_is_required():
    sources = [path.read_text() for folder in FOLDERS for path in (ROOT / folder).rglob("*.py")]
    assert len(sources) > 20
    assert missing(sources, local_modules(ROOT), required((ROOT / "requirements.txt").read_text())) == []


def test_cocotb_is_pinned():
    assert "cocotb==2.1.0" in (ROOT / "requirements.txt").read_text().split()


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def test_missing_package_is_named():
    sources = ["import numpy as np\nfrom scipy.signal import lfilter\nimport os\nfrom . import sibling\n"]
    assert missing(sources, set(), {"numpy"}) == ["scipy"]
    assert missing(sources, {"scipy"}, {"numpy"}) == []


def test_renamed_import_maps_to_its_package():
    assert missing(["from cocotb_tools.runner import get_runner\n"], set(), {"cocotb"}) == []
    assert missing(["from cocotb_tools.runner import get_runner\n"], set(), {"numpy"}) == ["cocotb_tools"]


def test_requirement_names_and_garbled_lines():
    assert required("numpy\n# plots\nMatplotlib>=3\ncocotb==2.1.0\n\nfind_libpython\n") == {
        "numpy", "matplotlib", "cocotb", "find-libpython"}
    with pytest.raises(ValueError):
        required("==2.1.0\n")
    with pytest.raises(SyntaxError):
        imported_modules("import (\n")
