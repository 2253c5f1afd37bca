"""Kit PCell exporter tests."""

import subprocess

import klayout.db as kdb
import pytest

from henlay import kit
from henlay.devices import npn
from henlay.tech import LAYERS


@pytest.fixture(scope="module")
def exported(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    variants = [kit.npn13g2(1), kit.npn13g2(2)]
    print("exported", kit.ensure(variants, folder), "variants to", folder)
    return folder, variants


def windows(folder, variant):
    layout = kdb.Layout()
    layout.read(str(kit.path(variant, folder)))
    region = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS["EmWind"])))
    return sorted((box.left, box.bottom, box.width(), box.height())
                  for box in (polygon.bbox() for polygon in region.merged().each()))


def test_an_npn_has_its_emitter_windows_of_we_by_le(exported):
    folder, (one, two) = exported
    print(windows(folder, one), windows(folder, two))
    # we = 0.07 um across, le = 0.9 um along; Nx windows 1.85 um apart.
    assert [(w, h) for _, _, w, h in windows(folder, one)] == [(70, 900)]
    found = windows(folder, two)
    assert [(w, h) for _, _, w, h in found] == [(70, 900)] * 2
    assert found[1][0] - found[0][0] == 1850


def test_the_pins_are_read_from_the_kit_cell(exported):
    folder, (one, _) = exported
    layout = kdb.Layout()
    layout.read(str(kit.path(one, folder)))
    found = npn.pins(layout.top_cell())
    print(found)
    assert found.collector.bottom > found.emitter.top > found.emitter.bottom > found.base.top
    assert found.hole.contains(found.windows[0].center())


@pytest.mark.parametrize("values, words", [
    (dict(nx=0), "nx = 0"), (dict(nx=11), "nx = 11"), (dict(nx="2"), "nx = '2'"),
    (dict(nx=True), "nx = True"), (dict(nx=1, le="1.0u"), "le = '1.0u'"),
    (dict(nx=1, we="0.08u"), "we = '0.08u'"),
])
def test_a_set_the_kit_draws_or_extracts_wrong_is_refused(values, words):
    with pytest.raises(ValueError, match=words):
        kit.npn13g2(**values)


def test_a_second_build_starts_no_klayout(exported, monkeypatch):
    folder, variants = exported

    def refuse(*args, **kwargs):
        raise AssertionError("a KLayout process was started")

    monkeypatch.setattr(subprocess, "run", refuse)
    assert kit.ensure(variants, folder) == 0
    layout = kdb.Layout()
    top = layout.create_cell("t")
    cell = kit.place(top, variants[0], folder)
    assert cell.name == variants[0].name and not cell.bbox().empty()


def test_a_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.ExportError, match="not on PATH"):
        kit.ensure([kit.npn13g2(3)], tmp_path / "kit")
    assert not (tmp_path / "kit" / f"{kit.npn13g2(3).name}.gds").exists()


def test_a_failed_export_fails_with_its_log(tmp_path):
    variant = kit.Variant("nokit_device", (("Nx", 1),))
    with pytest.raises(kit.ExportError) as error:
        kit.ensure([variant], tmp_path)
    print(error.value)
    assert "exit code 1" in str(error.value) and "no PCell nokit_device" in str(error.value)


def test_a_file_of_another_cell_fails(tmp_path):
    variant = kit.npn13g2(4)
    layout = kdb.Layout()
    layout.create_cell("another").shapes(layout.layer(1, 0)).insert(kdb.Box(0, 0, 10, 10))
    layout.write(str(kit.path(variant, tmp_path)))
    with pytest.raises(kit.ExportError, match="not npn13G2"):
        kit.check(variant, tmp_path, tmp_path / "export.log")
    assert not kit.path(variant, tmp_path).exists()


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.ExportError, match="no KLayout set-up"):
        kit.ensure([kit.npn13g2(5)], tmp_path)


@pytest.mark.parametrize("values, words", [
    (dict(w=0.495, l=2.0), "w = 0.495 um is below the kit's least 0.5 um"),
    (dict(w=0.5, l=0.495), "l = 0.495 um is below"),
    (dict(w=0.5, l=2.0, ps=0.175), "ps = 0.175 um is below"),
    (dict(w=0.5, l=2.0025), "not on the 5 nm grid"),
    (dict(w=0.5, l=2.0, b=2, ps=0.4), "b = 2"),
    (dict(w=1.0, l=0.995, b=3), "l = 0.995 um: the kit's rppd PCell draws the segments"),
    (dict(w=0.5, l=2.0, b=-1), "b = -1"),
])
def test_an_rppd_the_kit_draws_broken_is_refused(values, words):
    with pytest.raises(ValueError, match=words):
        kit.rppd(**values)


@pytest.mark.parametrize("values", [dict(w=0.5, l=0.5), dict(w=0.5, l=2.0, b=2, ps=0.395),
                                    dict(w=1.0, l=1.0, b=3), dict(w=0.5, l=2.0, b=3, ps=0.4)])
def test_an_rppd_just_inside_the_limits_is_drawn(values):
    assert kit.rppd(**values).device == "rppd"
