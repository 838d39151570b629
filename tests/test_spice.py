import pytest

from tb import spice


def write(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text(text)
    return path


def test_parameters_are_set_and_includes_follow_the_title(tmp_path):
    deck = write(tmp_path, "ring bench\n.param band = 3\n.param vctrl = 1.2\nr1 a 0 {vctrl}\n.end\n")
    lines = spice.deck_text(deck, tmp_path / "h.spice", tmp_path / "n.spice", {"band": 7, "vctrl": 1.25}).splitlines()
    assert lines[0] == "ring bench"
    assert lines[1].endswith("h.spice") and lines[2].endswith("n.spice")
    assert ".param band = 7" in lines and ".param vctrl = 1.25" in lines
    assert ".param band = 3" not in lines


def test_root_is_replaced(tmp_path):
    deck = write(tmp_path, "bench\n.include $ROOT/cells/gimbalclock.spice\n.end\n")
    text = spice.deck_text(deck, "h", "n")
    assert f".include {spice.ROOT}/cells/gimbalclock.spice" in text


def test_unknown_parameter_fails(tmp_path):
    deck = write(tmp_path, "bench\n.param band = 3\n.end\n")
    with pytest.raises(spice.SimulationError, match="vctrl"):
        spice.deck_text(deck, "h", "n", {"vctrl": 1.0})


def test_deck_without_title_fails(tmp_path):
    deck = write(tmp_path, ".param band = 3\n.end\n")
    with pytest.raises(spice.SimulationError, match="title"):
        spice.deck_text(deck, "h", "n")
