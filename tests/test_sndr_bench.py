# ---------------------------------------------------------------------------
# test_sndr_bench.py    Settings of the sndr bench that must stop it
# ---------------------------------------------------------------------------

import pytest

from vensig.bench import sndr

GOOD = {"SIGNOFF_TEMP": "27", "SIGNOFF_AMPLITUDE_DBFS": "-6", "SIGNOFF_TONE_HZ": "4700",
        "SIGNOFF_BAND_HZ": "20000"}


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_AMPLITUDE_DBFS", None, "is not set"),
    ("SIGNOFF_AMPLITUDE_DBFS", "-6 dB", "is not a number"),
    ("SIGNOFF_AMPLITUDE_DBFS", "0.5", "above full scale"),
    ("SIGNOFF_TONE_HZ", "25000", "outside"),
    ("SIGNOFF_BAND_HZ", "nan", "not finite"),
    ("SIGNOFF_TEMP", "", "is not set"),
])
def test_bad_setting_stops(monkeypatch, tmp_path, name, value, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for key, good in GOOD.items():
        monkeypatch.setenv(key, good)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit, match=message):
        sndr.main()
    assert not any(tmp_path.iterdir())


def test_deck_drops_leaf_includes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/circuits/integrator1.spice\n"
                    ".include $ROOT/circuits/integrator2.spice\nr1 a 0 1\n.end\n")
    sndr.compose(deck, tmp_path / "run", "* header\n", "* cells\n")
    text = (tmp_path / "run" / "run.sp").read_text().splitlines()
    assert text[:3] == ["title", ".include header.spice", ".include cells.spice"]
    assert not any("integrator1" in line for line in text)
    assert f".include {sndr.ROOT}/circuits/integrator2.spice" in text


def test_threshold_run_ends_after_the_middle_block(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(f".control\n{sndr.THRESHOLD_TRAN}\n.endc\n")
    sndr.shorten_threshold_run(deck)
    assert deck.read_text() == f".control\n{sndr.SHORT_THRESHOLD_TRAN}\n.endc\n"


def test_threshold_run_without_its_tran_line_stops(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".control\ntran 1n 9u 0 5n\n.endc\n")
    with pytest.raises(SystemExit, match="to shorten"):
        sndr.shorten_threshold_run(deck)


def test_committed_threshold_deck_holds_the_line():
    deck = sndr.ROOT / "benches" / "quantizer_threshold.sp"
    assert deck.read_text().count(sndr.THRESHOLD_TRAN) == 1
