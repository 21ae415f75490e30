import subprocess
import sys

import pytest

from zirc import kit, pending

GOOD = "todo:cell/sg13g2_buf_8  not characterised yet"
BAD = "zirc:spec:nets_ratio  pi plus Ceff not built"


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# REJECTED KEYS
@pytest.mark.parametrize("key", [
    "zirc:*",
    "*:*",
    "zirc:faults:miller_dropped",
    "zirc:arcs:x",
    "zirc:reference",
    "zirc:lock",
    "zirc:spec:heldout_sg13g2_inv_2",
    "zirc:spec:nets_ratio",
    "zirc:spec",
    "zirc:liberty",
    "todo:cell/*",
    "zirc-fast:arcs:x",
])
def test_key_rejected(key):
    problems = pending.check(f"# open items\n\n{key}  some reason\n")
    assert problems
    assert all(number == 3 for number, _ in problems)
    assert any(key in message for _, message in problems)


@pytest.mark.parametrize("key", ["zirc", "zirc:", ":liberty", "zirc::x", "zirc:liberty:a:b"])
def test_malformed_key_rejected(key):
    problems = pending.check(f"{key}  some reason\n")
    assert len(problems) == 1
    assert key in problems[0][1]


# ALLOWED KEYS
@pytest.mark.parametrize("key", [
    "zirc:liberty:sg13g2_nand3_1/typ_1p20V_25C/present",
    "zirc:liberty:slow_1p08V_125C/present",
    "zirc-fast:liberty:slow_1p08V_125C/present",
    "arc:sg13g2_inv_2/A/fast_1p32V_25C",
    "todo:cell/sg13g2_buf_8",
])
def test_key_allowed(key):
    assert pending.check(f"{key}  some reason\n") == []


def test_tab_after_key():
    assert pending.check("todo:sdf\tnot built\n") == []


# ROW SHAPE
def test_row_without_key():
    problems = pending.check(f"{GOOD}\n   reason with no key\n")
    assert len(problems) == 1
    assert problems[0][0] == 2
    assert "no key" in problems[0][1]


def test_comment_and_blank_ignored():
    assert pending.check("# open items\n\n   \n  # indented note\n" + GOOD + "\n") == []


@pytest.mark.parametrize("text", [f"{GOOD}\n{BAD}\n", f"{BAD}\n{GOOD}\n"])
def test_bad_row_in_either_order(tmp_path, text, capsys):
    path = write(tmp_path, text)
    assert pending.main([str(path)]) == 1
    bad_line = text.splitlines().index(BAD) + 1
    assert f"{path}:{bad_line}: " in capsys.readouterr().err


# FILE AND ENTRY POINT
def test_good_file_passes(tmp_path, capsys):
    path = write(tmp_path, f"# open items\n\n{GOOD}\n")
    assert pending.main([str(path)]) == 0
    assert capsys.readouterr().err == ""


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "pending"
    assert pending.main([str(path)]) == 1
    assert str(path) in capsys.readouterr().err


def run(*args):
    return subprocess.run([sys.executable, "-m", "zirc.pending", *args],
                          cwd=kit.ROOT, capture_output=True, text=True)


def test_entry_point_passes(tmp_path):
    result = run(str(write(tmp_path, GOOD + "\n")))
    assert result.returncode == 0, result.stderr


def test_entry_point_fails(tmp_path):
    path = write(tmp_path, f"{GOOD}\nzirc:*  everything\n")
    result = run(str(path))
    assert result.returncode == 1
    assert f"{path}:2: " in result.stderr


def test_entry_point_missing_file(tmp_path):
    result = run(str(tmp_path / "pending"))
    assert result.returncode == 1
    assert "pending" in result.stderr
