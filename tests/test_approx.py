import ast
from pathlib import Path

import pytest

TESTS = Path(__file__).parent


def _approx_without_abs(source):
    """Line numbers of approx() calls that leave pytest's absolute tolerance of 1e-12 in place."""
    lines = []
    for node in ast.walk(ast.parse(source)):
        if not isinstance(node, ast.Call):
            continue
        name = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", None)
        if name == "approx" and not any(keyword.arg == "abs" for keyword in node.keywords):
            lines.append(node.lineno)
    return lines


def test_the_default_absolute_tolerance_passes_farads():
    # the reason for the rule: 16 fF against 83 fF under pytest's default abs of 1e-12
    assert 16e-15 == pytest.approx(83e-15, rel=1e-9, abs=1e-12)
    assert 16e-15 != pytest.approx(83e-15, rel=1e-9, abs=0)


def test_the_scan_finds_a_call_without_abs():
    assert _approx_without_abs("x == pytest.approx(1e-15, rel=1e-9)\ny == approx(2.0)\n") == [1, 2]
    assert _approx_without_abs("x == pytest.approx(1e-15, rel=1e-9, abs=0)\n") == []


@pytest.mark.parametrize("path", sorted(TESTS.glob("*.py")), ids=lambda path: path.name)
def test_every_approx_names_its_absolute_tolerance(path):
    assert _approx_without_abs(path.read_text()) == [], \
        f"{path.name}: give approx() an abs= (0, or a value in the compared unit) on these lines"
