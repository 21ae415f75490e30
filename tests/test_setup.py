import shutil
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "python311.sh"
BASH = shutil.which("bash")


def stub(folder, name, body):
    path = folder / name
    path.write_text(f"#!{BASH}\n{body}\n")
    path.chmod(0o755)


def run(folder):
    # only the stubs are on PATH, so the machine's own python3.11 and apt-get are out of reach
    return subprocess.run([BASH, str(SCRIPT)], capture_output=True, text=True, env={"PATH": str(folder)})


def test_present_python_installs_nothing(tmp_path):
    stub(tmp_path, "python3.11", "exit 0")
    stub(tmp_path, "apt-get", f"echo called >> {tmp_path}/apt; exit 0")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert not (tmp_path / "apt").exists()


def test_missing_python_that_apt_cannot_install_fails(tmp_path):
    stub(tmp_path, "apt-get", "echo 'E: Unable to locate package python3.11' >&2; exit 100")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "could not be installed with apt-get" in result.stderr


def test_python_without_venv_is_installed(tmp_path):
    stub(tmp_path, "python3.11", f"test -f {tmp_path}/installed")
    stub(tmp_path, "apt-get", f": > {tmp_path}/installed; echo \"$@\" >> {tmp_path}/apt")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "python3.11 python3.11-venv" in (tmp_path / "apt").read_text()


def test_apt_that_leaves_python_unusable_fails(tmp_path):
    stub(tmp_path, "python3.11", "exit 1")
    stub(tmp_path, "apt-get", "exit 0")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "still missing" in result.stderr
