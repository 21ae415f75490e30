import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "check_pending.sh"


def check(tmp_path, text):
    pending = tmp_path / "pending"
    pending.write_text(text)
    return subprocess.run(["bash", str(SCRIPT), str(pending)], capture_output=True, text=True)


def test_heldout_gate_fails(tmp_path):
    result = check(tmp_path, "# open items\n\nzirc:spec:heldout_sg13g2_inv_2  9% at the fastest slew\n")
    assert result.returncode != 0
    assert "zirc:spec:heldout_sg13g2_inv_2" in result.stderr


def test_own_row_passes(tmp_path):
    result = check(tmp_path, "# open items\n\ntodo:cell/sg13g2_buf_8  not characterised yet\n")
    assert result.returncode == 0, result.stderr


def test_row_without_key_fails(tmp_path):
    result = check(tmp_path, "todo:cell/sg13g2_buf_8  not characterised yet\n   reason with no key\n")
    assert result.returncode != 0
    assert ":2:" in result.stderr
