"""Primitives' configuration writer tests."""

from pathlib import Path

import pytest

from henlay import signoff_config


def test_a_deck_no_longer_generated_is_removed(tmp_path):
    folder = tmp_path / "signoff"
    signoff_config.write(folder, "kind = 'analog'\n", {"old.sp": "old\n", "kept.sp": "a\n"})
    signoff_config.write(folder, "kind = 'analog'\n", {"kept.sp": "b\n"})
    names = sorted(path.name for path in (folder / "benches").iterdir())
    print(names)
    assert names == ["kept.sp"] and (folder / "benches" / "kept.sp").read_text() == "b\n"


def test_a_row_for_one_run_alone_and_its_own_corners_are_kept(monkeypatch):
    from henlay.benches import rppd_string
    text, _ = signoff_config.config(Path("."))
    assert 'name = "rs_typical_r_bcs"' in text and 'name = "rs_typical_r"\n' not in text
    block = text.split('name = "rs_typical_r_bcs"', 1)[1].split("[[", 1)[0]
    assert 'corners = ["passive_bcs"]' in block and "only" not in block
    crossings, _ = signoff_config.config(Path("."), project=False)
    assert 'name = "rs_typical_r"\n' in crossings and "rs_typical_r_bcs" not in crossings

    def garbled(cases):
        benches, rows, decks = original(cases)
        rows[0]["only"] = "sometimes"
        return benches, rows, decks

    original = rppd_string.config
    monkeypatch.setattr(rppd_string, "config", garbled)
    with pytest.raises(ValueError, match="only = 'sometimes' is neither project nor crossings"):
        signoff_config.config(Path("."))
