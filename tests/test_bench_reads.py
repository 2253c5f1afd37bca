"""rr_opamp benches after extraction."""

import tomllib
from pathlib import Path

import pytest

from blocks.rr_opamp import benches, circuit

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "rr_opamp.toml"
PENDING = ROOT / "signoff" / "pending"


def configured():
    """(bench name, deck path) of every bench of the op-amp's sign-off."""
    found = tomllib.loads(CONFIG.read_text())
    return [(bench["name"], ROOT / bench["deck"]) for bench in found["bench"]]


def extracted_decks():
    """The decks signoff runs on the extracted block, which must exist (a bench not
    built yet is a row of signoff/pending and is left out)."""
    pending = PENDING.read_text()
    decks = []
    for name, path in configured():
        if benches.SCHEMATIC_ONLY in path.parents:
            continue
        if not path.is_file():
            assert f"henlay:bench:{name} " in pending, f"{path} is missing and not pending"
            continue
        decks.append(path)
    return decks


def test_no_extracted_deck_reads_a_device():
    decks = extracted_decks()
    print(f"{len(decks)} decks run on the extracted block")
    assert decks
    for path in decks:
        hits = benches.device_reads(path.read_text())
        print(f"  {path.name}: {len(hits)} device reads")
        assert not hits, f"{path.name} reads {hits[0].strip()}"


def test_extracted_decks_probe_only_labelled_nets():
    for path in extracted_decks():
        nets = benches.inner_nets(path.read_text())
        print(f"  {path.name}: inner nets {sorted(nets)}")
        assert nets <= set(circuit.TOP_LABELS), f"{path.name} probes {sorted(nets)}"


def test_schematic_rows_say_what_they_wait_for():
    found = tomllib.loads(CONFIG.read_text())
    schematic = {name for name, path in configured() if benches.SCHEMATIC_ONLY in path.parents}
    pending = {line.split()[0]: line for line in PENDING.read_text().splitlines()
               if line.strip() and not line.startswith("#")}
    rows = [spec["name"] for spec in found["spec"] if spec["figure"].split(".")[0] in schematic]
    print(f"rows measured on the schematic only: {rows}")
    assert rows
    for row in rows:
        line = pending.get(f"rr_opamp:spec:{row}", "")
        assert "part" in line, f"rr_opamp:spec:{row} does not say which part it waits for"


@pytest.mark.parametrize("line, reads", [
    ("let i = @n.xdut.xmb3.nsg13_lv_pmos[ids]", True),
    (".save @n.xs1.xmnt.nsg13_lv_nmos[ids]", True),
    ("* a comment naming @n.xdut.xmb3", False),
    ("let idd_ua = -1e6*i(vdd)", False),
])
def test_device_reads_by_line(line, reads):
    text = "title\n" + line + "\n"
    assert bool(benches.device_reads(text)) is reads


def test_inner_nets_by_line():
    text = "title\nlet a = v(xdut.nb) - v(out)\n.save v(xs1.sub.node)\n* v(xdut.pb)\n"
    assert benches.inner_nets(text) == {"nb", "sub.node"}
