import re

import pytest

from zirc import cli, kit

COMMANDS = [[], ["devices"], ["lib"], ["bench"], ["bench", "heldout"], ["bench", "nets"], ["playback"], ["point"],
            ["dcalc"], ["misses"], ["accuracy"], ["nets"], ["sta"], ["sta", "read"], ["sta", "hand-check"],
            ["sta", "hand-cases"], ["sta", "pi"]]


@pytest.mark.parametrize("command", COMMANDS, ids=lambda command: " ".join(command) or "zirc")
def test_help_prints(command, capsys):
    # a bare % in a help string made `zirc point --help` crash in argparse
    with pytest.raises(SystemExit) as stop:
        cli.main(command + ["--help"])
    assert stop.value.code == 0
    assert "usage: zirc" in capsys.readouterr().out


def test_help_lists_every_command(capsys):
    with pytest.raises(SystemExit):
        cli.main(["--help"])
    listed = capsys.readouterr().out
    top = {command[0] for command in COMMANDS if command}
    choices = set(re.search(r"\{([a-z,-]+)\}", listed).group(1).split(","))
    assert choices == top, f"commands without a help test: {sorted(choices - top)}"


@pytest.mark.parametrize("command", [["lib"], ["accuracy"], ["point"]], ids=lambda command: command[0])
def test_help_names_the_cells_and_corners(command, capsys):
    with pytest.raises(SystemExit):
        cli.main(command + ["--help"])
    text = " ".join(capsys.readouterr().out.split())
    for name in [*cli.CHARACTERISED_CELLS, *(corner.name for corner in kit.corners())]:
        assert name in text
