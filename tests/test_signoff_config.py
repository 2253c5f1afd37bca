"""Primitives' configuration writer tests."""

from henlay import signoff_config


def test_a_deck_no_longer_generated_is_removed(tmp_path):
    folder = tmp_path / "signoff"
    signoff_config.write(folder, "kind = 'analog'\n", {"old.sp": "old\n", "kept.sp": "a\n"})
    signoff_config.write(folder, "kind = 'analog'\n", {"kept.sp": "b\n"})
    names = sorted(path.name for path in (folder / "benches").iterdir())
    print(names)
    assert names == ["kept.sp"] and (folder / "benches" / "kept.sp").read_text() == "b\n"
