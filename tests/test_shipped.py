import json

import pytest

from zirc import kit
from zirc.liberty import header


@pytest.fixture
def fresh(monkeypatch, tmp_path):
    monkeypatch.setattr(header, "CACHE", tmp_path)
    header._shipped.cache_clear()
    yield tmp_path
    header._shipped.cache_clear()


def saved_file(folder):
    return folder / f"{kit.shipped_liberty().stem}.json"


def test_saved_axes_and_header_equal_the_parse(fresh):
    parsed_header = header._header(kit.shipped_liberty())
    assert header.shipped_header() == parsed_header
    for cell in kit.CELLS:
        assert header.shipped_index(cell) == tuple(header._index(cell, kit.shipped_liberty()))
    assert saved_file(fresh).is_file()


def test_saved_file_is_read_without_a_parse(fresh, monkeypatch):
    header.shipped_header()
    header._shipped.cache_clear()
    monkeypatch.setattr(header, "_header", lambda path: pytest.fail("parsed again"))
    assert header.shipped_index("sg13g2_inv_2")[0][0] == pytest.approx(0.0186, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", ['{"digest": "0", "header": {}, "index": {}}', '{"digest": '])
def test_stale_or_garbled_saved_file_is_parsed_again(fresh, text):
    saved_file(fresh).write_text(text)
    assert header.shipped_header()["time_unit"] == "1ns"
    assert json.loads(saved_file(fresh).read_text())["digest"] != "0"


def test_unknown_cell_still_fails(fresh):
    with pytest.raises(header.HeaderError, match="0 cells named sg13g2_nope"):
        header.shipped_index("sg13g2_nope")
