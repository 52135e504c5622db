import ast
from pathlib import Path

import pytest

MODEL = Path(__file__).resolve().parents[1] / "model"


def guelo_imports(source):
    """Line numbers of the imports of guelo or of a module under it, at any depth of the source."""
    lines = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            names = [node.module]
        else:
            continue
        if any(name == "guelo" or name.startswith("guelo.") for name in names):
            lines.append(node.lineno)
    return sorted(lines)


def test_no_model_module_imports_guelo():
    files = sorted(MODEL.glob("*.py"))
    assert len(files) >= 6
    found = {path.name: guelo_imports(path.read_text()) for path in files}
    assert {name: lines for name, lines in found.items() if lines} == {}


def test_planted_guelo_imports_are_caught():
    source = "\n".join([
        "import numpy as np",
        "import guelo",
        "from guelo import measure",
        "from guelo.loopbench import Corner",
        "import math, guelo.settling",
        "def run():",
        "    from guelo import blocks",
    ])
    assert guelo_imports(source) == [2, 3, 4, 5, 7]


def test_imports_beside_guelo_pass():
    source = "\n".join([
        "import numpy as np",
        "import gueloplus",
        "from model import zdomain",
        "from model.guelo import table",
        "from . import guelo",
        "text = 'import guelo'",
    ])
    assert guelo_imports(source) == []


def test_garbled_source_fails():
    with pytest.raises(SyntaxError):
        guelo_imports("from guelo import")
