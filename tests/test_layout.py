import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "zirc" / "model"
BARRED = ("zirc.spice", "zirc.flow")
LOADERS = ("import_module", "__import__")


def imported(tree, package="zirc.model"):
    """Line and name of every module that the tree imports, at any depth, relative imports taken from package."""
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [(node.lineno, alias.name) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                parent = ".".join(parts[:len(parts) - node.level + 1])
                base = f"{parent}.{base}" if base else parent
            # each name in full, so that "from zirc import spice" shows the package it takes
            found += [(node.lineno, f"{base}.{alias.name}") for alias in node.names]
        elif isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant):
            name = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", "")
            if name in LOADERS and isinstance(node.args[0].value, str):
                found.append((node.lineno, node.args[0].value))
    return found


def barred(text, label="<case>"):
    try:
        tree = ast.parse(text)
    except SyntaxError as error:
        raise ValueError(f"{label} does not parse: {error}") from error
    return sorted({(line, name) for line, name in imported(tree)
                   if any(name == bar or name.startswith(bar + ".") for bar in BARRED)})


def scan(folder):
    paths = sorted(folder.rglob("*.py"))
    if not paths:
        raise ValueError(f"no module under {folder}")
    return {path.relative_to(folder).as_posix(): barred(path.read_text(), str(path)) for path in paths}


# THE MODEL
def test_model_imports_nothing_from_spice_or_flow():
    found = scan(MODEL)
    assert {"kernel.py", "inverter.py", "stage.py", "chain.py", "calibrate.py"} <= set(found)
    offenders = [f"zirc/model/{name}:{line} imports {module}"
                 for name, hits in found.items() for line, module in hits]
    assert not offenders, "\n".join(offenders)


# THE SCAN ITSELF
@pytest.mark.parametrize("text, module", [
    ("from zirc.spice.pool import Job\n", "zirc.spice.pool.Job"),
    ("import zirc.flow.jobs.stack as stack\n", "zirc.flow.jobs.stack"),
    ("def job():\n    from zirc.flow import characterize\n", "zirc.flow.characterize"),
    ("from zirc import spice\n", "zirc.spice"),
    ("from ..flow.jobs import stack\n", "zirc.flow.jobs.stack"),
    ("from .. import flow\n", "zirc.flow"),
    ("import importlib\nimportlib.import_module('zirc.spice.deck')\n", "zirc.spice.deck"),
])
def test_scan_catches_a_barred_import(text, module):
    assert [name for _, name in barred(text)] == [module]


@pytest.mark.parametrize("text", [
    "from zirc.model import kernel\n",
    "from . import inverter\n",
    "from zirc.devices.alpha import AlphaParams\n",
    "import zirc.spiced\n",
    "from zirc import kit\n",
    "label = 'zirc.flow.jobs.stack:measure_node'\n",
])
def test_scan_passes_other_imports(text):
    assert barred(text) == []


def test_scan_names_file_and_line(tmp_path):
    (tmp_path / "good.py").write_text("import numpy as np\n")
    (tmp_path / "bad.py").write_text("import numpy as np\n\n\ndef run():\n    from zirc.spice import deck\n")
    assert scan(tmp_path) == {"bad.py": [(5, "zirc.spice.deck")], "good.py": []}


def test_garbled_module_fails(tmp_path):
    (tmp_path / "broken.py").write_text("def broken(:\n")
    with pytest.raises(ValueError, match="broken.py does not parse"):
        scan(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no module under"):
        scan(tmp_path)
