"""The shared run of decks without mismatch, in benches/decks.py."""
from benches import decks

DECK = """sense margin, search
* {corner} sample {seed}
.param MC_MM_SWITCH=1
.option seed={seed} gmin=1e-15
.temp 27
.param MC_MM_SWITCH={switch}
VDD vdd 0 1.62
.end
"""


def deck(seed, switch=0, corner="tt"):
    return DECK.format(seed=seed, switch=switch, corner=corner)


def test_samples_share_a_nominal_deck(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "sense_margin" / "tt_sample_1"))
    first = decks.shared_folder(deck(1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "sense_margin" / "tt_sample_12"))
    assert decks.shared_folder(deck(12)) == first
    assert first.parent == tmp_path / "sense_margin" / "nominal_decks"


def test_other_text_other_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "b" / "tt_sample_1"))
    assert decks.shared_folder(deck(1)) != decks.shared_folder(deck(1).replace("1.62", "1.8"))
    assert decks.shared_folder(deck(1, corner="ss")) == decks.shared_folder(deck(2, corner="ss"))


def test_mismatch_decks_run_in_place(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "b" / "tt_sample_1"))
    assert decks.shared_folder(deck(1, switch=1)) is None
    monkeypatch.delenv("SIGNOFF_DIR")
    assert decks.shared_folder(deck(1)) is None


def test_seed_alone_is_taken_out():
    text = ".option seed=7 gmin=1e-15\n* not a sample line 3 x\n"
    assert decks.SAMPLE_LINES.sub("", text) == ".option  gmin=1e-15\n* not a sample line 3 x\n"


def test_mismatch_switched_on_after_a_nominal_header(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "model" / "tt"))
    text = deck(1).replace("VDD vdd", ".param MC_MM_SWITCH=1\nVDD vdd")
    assert decks.shared_folder(text) is None
    assert decks.shared_folder(deck(1).replace(".param MC_MM_SWITCH=1\n", "")) is not None
