"""gm/Id and npn13G2 table tests."""

import math
import re
import shutil

import pytest

from blocks.rr_opamp.gmid import generate, tables
from henlay import ngspice

AGREEMENT = 0.01
MOS_STEP_V = 1e-3
BASE_STEP_V = 1e-4
COLLECTOR_STEP_V = 0.002
# One point of each table, (L, Vds, Vgs) at a MOS corner and (Nx, Vbc) at an HBT corner
MOS_POINTS = {"tt": (0.5, 0.3, 0.4), "ss": (0.13, 0.1, 0.3), "ff": (0.35, 0.6, 0.5),
              "sf": (1.0, 0.3, 0.6), "fs": (2.0, 0.6, 0.7)}
NPN_POINTS = {"typ": (1, 0.0), "bcs": (2, -0.3), "wcs": (4, 0.0)}
NPN_CURRENT_UA = 10.0
COLLECTOR_POINT = dict(ie=10.0, vbc=0.5)


def rows_of(path):
    """The table's rows, read without the reader."""
    return [[float(field) for field in line.split()]
            for line in path.read_text().splitlines() if not line.startswith("#")]


def width_of(path):
    """W per finger (um) and fingers from the table's note line."""
    match = re.search(r"W = (\S+) um per finger x (\d+) fingers", path.read_text())
    assert match, f"{path}: no W note"
    return float(match.group(1)), int(match.group(2))


def row_at(path, *keys):
    for row in rows_of(path):
        if all(abs(row[index] - key) < 1e-9 for index, key in enumerate(keys)):
            return row
    raise AssertionError(f"{path}: no row at {keys}")


def point_of(path, device, *keys):
    """(fingers, total width in um, the sign of the device's voltages, the row at keys)."""
    finger, fingers = width_of(path)
    sign = 1 if device == "sg13_lv_nmos" else -1
    return fingers, finger * fingers, sign, row_at(path, *keys)


def agree(name, table, fresh):
    print(f"  {name}: table {table:.6g}, fresh {fresh:.6g}, "
          f"{100 * (fresh / table - 1):+.3f} %")
    assert fresh == pytest.approx(table, rel=AGREEMENT), name


# Fresh runs against the tables

@pytest.mark.parametrize("device", tables.MOS_DEVICES)
@pytest.mark.parametrize("corner", tables.MOS_CORNERS)
def test_mos_point_resimulated(tmp_path, device, corner):
    path = tables.FOLDER / f"{device}_{corner}.txt"
    length, drain, gate = MOS_POINTS[corner]
    fingers, total, sign, row = point_of(path, device, length, drain, gate)
    print(f"{path.name}: L = {length} um, Vds = {drain} V, Vgs = {gate} V")
    values = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "vdss", "cjd", "cjs")
    lines = [f"{device} table point at mos_{corner}",
             f".lib cornerMOSlv.lib mos_{corner}",
             ".temp 27",
             ".option reltol=1e-7"]
    # Step the gate or the drain in copies for the slopes
    copies = (("m", 0, 0), ("gu", MOS_STEP_V, 0), ("gd", -MOS_STEP_V, 0), ("du", 0, MOS_STEP_V),
              ("dd", 0, -MOS_STEP_V))
    for name, gate_step, drain_step in copies:
        lines += [f"Vg{name} g{name} 0 {sign * (gate + gate_step):.9g}",
                  f"Vd{name} d{name} 0 {sign * (drain + drain_step):.9g}",
                  f"X{name} d{name} g{name} 0 0 {device} w={total:g}u l={length:g}u "
                  f"ng={fingers}"]
    currents = [f"i{name}" for name, *_ in copies[1:]]
    lines += [".control", "set numdgt=14", "op"]
    lines += [f"let {value} = @n.xm.n{device}[{value}]" for value in values]
    lines += [f"let i{name} = abs(i(vd{name}))" for name, *_ in copies[1:]]
    lines += ["print " + " ".join(values + tuple(currents)), ".endc", ".end", ""]
    found = {name: series[0] for name, series in
             ngspice.run("\n".join(lines), tmp_path, list(values) + currents).items()}
    ids = abs(found["ids"])
    fresh = [found["gm"] / ids, 1e6 * ids / total, 1e6 * found["gds"] / total,
             1e15 * (found["cgg"] + found["cgsol"] + found["cgdol"]) / total,
             1e15 * (found["cgs"] + found["cgsol"]) / total,
             1e15 * (found["cgd"] + found["cgdol"]) / total, abs(found["vdss"]),
             1e15 * found["cjd"] / total, 1e15 * found["cjs"] / total]
    for name, table, value in zip(tables.MOS_COLUMNS[3:], row[3:], fresh):
        agree(name, table, value)
    gm = (found["igu"] - found["igd"]) / (2 * MOS_STEP_V)
    gds = (found["idu"] - found["idd"]) / (2 * MOS_STEP_V)
    agree("gm/Id (1/V) from two operating points", row[3], gm / ids)
    agree("gds/W (uS/um) from two operating points", row[5], 1e6 * gds / total)


@pytest.mark.parametrize("device", tables.MOS_DEVICES)
def test_mos_caps_against_ac(tmp_path, device):
    path = tables.FOLDER / f"{device}_tt.txt"
    length, drain, gate = MOS_POINTS["tt"]
    fingers, total, sign, row = point_of(path, device, length, drain, gate)
    print(f"{path.name}: gate currents of an AC run against Cgg and Cgd")
    deck = "\n".join([
        f"{device} gate capacitance by AC at mos_tt",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        f"Vg g 0 dc {sign * gate:g} ac 1",
        f"Vd d 0 dc {sign * drain:g} ac 0",
        f"Xm d g 0 0 {device} w={total:g}u l={length:g}u ng={fingers}",
        ".control",
        "set numdgt=10",
        "ac lin 1 1e6 1e6",
        "let cgg = abs(imag(i(vg))) / (2 * pi * 1e6)",
        "print cgg",
        "alter vg acmag=0",
        "alter vd acmag=1",
        "ac lin 1 1e6 1e6",
        "let cgd = abs(imag(i(vg))) / (2 * pi * 1e6)",
        "print cgd",
        ".endc", ".end", ""])
    found = ngspice.run(deck, tmp_path, ["cgg", "cgd"])
    agree("Cgg/W", row[6], 1e15 * found["cgg"][-1] / total)
    agree("Cgd/W", row[8], 1e15 * found["cgd"][-1] / total)


@pytest.mark.parametrize("corner", tables.HBT_CORNERS)
def test_npn_point_resimulated(tmp_path, corner):
    path = tables.FOLDER / f"npn13G2_{corner}.txt"
    emitters, vbc = NPN_POINTS[corner]
    row = row_at(path, emitters, vbc, NPN_CURRENT_UA)
    vbe, beta, gm, gm_ac, ft = row[3:]
    print(f"{path.name}: Nx = {emitters}, Vbc = {vbc} V, Ic = {NPN_CURRENT_UA} uA at the "
          f"table's Vbe {vbe} V")
    collector = vbe - vbc
    lines = [f"npn13G2 table point at hbt_{corner}",
             f".lib cornerHBT.lib hbt_{corner}",
             ".temp 27",
             ".option reltol=1e-7"]
    for name, step in (("mid", 0.0), ("up", BASE_STEP_V), ("down", -BASE_STEP_V)):
        ac = " ac 1" if name == "mid" else ""
        lines += [f"Vb{name} b{name} 0 dc {vbe + step:.9g}{ac}",
                  f"Vc{name} c{name} 0 dc {collector:.9g}",
                  f"X{name} c{name} b{name} 0 0 npn13G2 Nx={emitters}"]
    lines += [".control",
              "set numdgt=12",
              "op",
              "let ic = -i(vcmid)", "let ib = -i(vbmid)",
              "let icup = -i(vcup)", "let icdown = -i(vcdown)",
              "print ic ib icup icdown",
              "ac lin 1 1 1",
              "let gmac = -real(i(vcmid))",
              "print gmac",
              f"ac lin 1 {ft * 1e9:.9g} {ft * 1e9:.9g}",
              "let h21 = abs(i(vcmid) / i(vbmid))",
              "print h21",
              ".endc", ".end", ""]
    names = ["ic", "ib", "icup", "icdown", "gmac", "h21"]
    found = {name: series[-1] for name, series in
             ngspice.run("\n".join(lines), tmp_path, names).items()}
    agree("Ic (uA)", NPN_CURRENT_UA, 1e6 * found["ic"])
    agree("beta", beta, found["ic"] / found["ib"])
    agree("gm (mS)", gm, 1e3 * (found["icup"] - found["icdown"]) / (2 * BASE_STEP_V))
    agree("gm AC (mS)", gm_ac, 1e3 * found["gmac"])
    agree("|h21| at ft", 1.0, found["h21"])


@pytest.mark.parametrize("corner", tables.HBT_CORNERS)
def test_collector_point_resimulated(tmp_path, corner):
    path = tables.FOLDER / f"npn13G2_collector_{corner}.txt"
    emitters = NPN_POINTS[corner][0]
    emitter, vbc = COLLECTOR_POINT["ie"], COLLECTOR_POINT["vbc"]
    row = row_at(path, emitters, emitter, vbc)
    print(f"{path.name}: Nx = {emitters}, Ie = {emitter} uA, Vbc = {vbc} V")
    base = float(re.search(r"the base sits at (\S+) V", path.read_text()).group(1))
    lines = [f"npn13G2 collector table point at hbt_{corner}",
             f".lib cornerHBT.lib hbt_{corner}",
             ".temp 27",
             ".option reltol=1e-8 abstol=1e-16 vntol=1e-10"]
    for name, step in (("mid", 0.0), ("up", COLLECTOR_STEP_V), ("down", -COLLECTOR_STEP_V)):
        ac = " ac 1" if name == "mid" else ""
        lines += [f"Vb{name} b{name} 0 dc {base:g}",
                  f"Vc{name} c{name} 0 dc {base - vbc + step:.9g}{ac}",
                  f"Vs{name} s{name} 0 dc 0",
                  f"I{name} e{name} 0 {emitter:g}u",
                  f"X{name} c{name} b{name} e{name} s{name} npn13G2 Nx={emitters}"]
    lines += [".control",
              "set numdgt=14",
              "op",
              "let ic = -i(vcmid)", "let ib = -i(vbmid)",
              "let icup = -i(vcup)", "let icdown = -i(vcdown)",
              "print ic ib icup icdown",
              "ac lin 1 1 1",
              "let goutac = -real(i(vcmid))",
              "print goutac",
              "ac lin 1 1e6 1e6",
              "let cbc = abs(imag(i(vbmid))) / (2 * pi * 1e6)",
              "let ccs = abs(imag(i(vsmid))) / (2 * pi * 1e6)",
              "print cbc ccs",
              ".endc", ".end", ""]
    names = ["ic", "ib", "icup", "icdown", "goutac", "cbc", "ccs"]
    found = {name: series[-1] for name, series in
             ngspice.run("\n".join(lines), tmp_path, names).items()}
    agree("Ic (uA)", row[3], 1e6 * found["ic"])
    agree("Ib (nA)", row[4], 1e9 * found["ib"])
    agree("gout (nS)", row[5], 1e9 * (found["icup"] - found["icdown"]) / (2 * COLLECTOR_STEP_V))
    agree("gout AC (nS)", row[6], 1e9 * found["goutac"])
    agree("Cbc (fF)", row[7], 1e15 * found["cbc"])
    agree("Ccs (fF)", row[8], 1e15 * found["ccs"])


def test_collector_chords_against_the_review():
    path = tables.FOLDER / "npn13G2_collector_wcs.txt"
    print(f"{path.name}: chord conductances at Nx = 1, Ie = 10 uA")
    currents = {row[2]: row[3] for row in rows_of(path) if row[0] == 1 and row[1] == 10}
    for low, high, review in ((0.45, 0.50, 1.5), (0.50, 0.55, 4.4), (0.55, 0.60, 14.7)):
        chord = 1e3 * (currents[low] - currents[high]) / (high - low)
        print(f"  Vbc {low:.2f}-{high:.2f} V: {chord:.3f} nS, review {review} nS")
        assert chord == pytest.approx(review, abs=0.05)


@pytest.mark.parametrize("name", ["sg13_lv_nmos_tt.txt", "npn13G2_typ.txt",
                                  "npn13G2_collector_typ.txt"])
def test_generator_rewrites_the_committed_table(tmp_path, name):
    print(f"regenerating {name}")
    function = dict(generate.jobs_list())[name]
    assert function(tmp_path) == (tables.FOLDER / name).read_text()


# Reader

def test_every_table_loads():
    for device in tables.MOS_DEVICES:
        for corner in tables.MOS_CORNERS:
            table = tables.mos(device, corner)
            print(f"{table.path.name}: L {table.lengths}, Vds {table.drains}")
            assert table.lengths == [0.13, 0.2, 0.35, 0.5, 1.0, 2.0]
            assert table.drains == [0.1, 0.3, 0.6]
            assert (table.finger_um, table.fingers) == width_of(table.path)
    for corner in tables.HBT_CORNERS:
        table = tables.npn(corner)
        print(f"{table.path.name}: Nx {table.emitters}, Vbc {table.collectors}")
        assert table.emitters == [1, 2, 4]
        table = tables.collector(corner)
        print(f"{table.path.name}: Nx {table.emitters}, Ie {table.currents}")
        assert table.currents == [5.0, 10.0, 20.0]


def test_mos_reader_at_a_table_point_and_a_hand_midpoint():
    path = tables.FOLDER / "sg13_lv_nmos_tt.txt"
    table = tables.mos("sg13_lv_nmos", "tt")
    low, high = row_at(path, 0.5, 0.3, 0.4), row_at(path, 0.5, 0.3, 0.425)
    print(f"rows at Vgs 0.4 V and 0.425 V: gm/Id {low[3]}, {high[3]}")
    for point in (table.at(0.5, 0.3, vgs=0.4), table.at(0.5, 0.3, id_w=low[4]),
                  table.at(0.5, 0.3, gm_id=low[3])):
        assert [point.vgs, point.gm_id, point.id_w, point.gds_w, point.cgg_w, point.cgs_w,
                point.cgd_w, point.vdsat, point.cjd_w, point.cjs_w] == pytest.approx(
                    low[2:], rel=1e-12)

    # Ask halfway in gm/Id
    point = table.at(0.5, 0.3, gm_id=(low[3] + high[3]) / 2)
    print(f"midpoint: {point}")
    assert point.vgs == pytest.approx(0.4125, rel=1e-12)
    assert point.id_w == pytest.approx(math.sqrt(low[4] * high[4]), rel=1e-12)
    assert point.gds_w == pytest.approx(math.sqrt(low[5] * high[5]), rel=1e-12)
    assert point.cgg_w == pytest.approx((low[6] + high[6]) / 2, rel=1e-12)
    assert point.vdsat == pytest.approx((low[9] + high[9]) / 2, rel=1e-12)
    assert point.gm_w == pytest.approx(point.gm_id * point.id_w)

    # Ask halfway in log Id/W
    point = table.at(0.5, 0.3, id_w=math.sqrt(low[4] * high[4]))
    assert point.gm_id == pytest.approx((low[3] + high[3]) / 2, rel=1e-12)


def test_npn_and_collector_readers_at_a_hand_midpoint():
    path = tables.FOLDER / "npn13G2_wcs.txt"
    rows = [row for row in rows_of(path) if row[0] == 1 and row[1] == 0]
    low, high = rows[20], rows[21]
    point = tables.npn("wcs").at(1, 0.0, math.sqrt(low[2] * high[2]))
    print(f"npn midpoint between {low[2]} and {high[2]} uA: {point}")
    assert point.vbe == pytest.approx((low[3] + high[3]) / 2, rel=1e-12)
    assert point.beta == pytest.approx((low[4] + high[4]) / 2, rel=1e-12)
    assert point.gm == pytest.approx(math.sqrt(low[5] * high[5]), rel=1e-12)
    assert point.gm_ac == pytest.approx(math.sqrt(low[6] * high[6]), rel=1e-12)
    assert point.ft == pytest.approx(math.sqrt(low[7] * high[7]), rel=1e-12)

    path = tables.FOLDER / "npn13G2_collector_wcs.txt"
    low, high = row_at(path, 1, 10, 0.5), row_at(path, 1, 10, 0.51)
    point = tables.collector("wcs").at(1, 10, 0.505)
    print(f"collector midpoint at Vbc 0.505 V: {point}")
    assert point.ic == pytest.approx((low[3] + high[3]) / 2, rel=1e-12)
    assert point.gout == pytest.approx(math.sqrt(low[5] * high[5]), rel=1e-12)
    assert point.gout_ac == pytest.approx(math.sqrt(low[6] * high[6]), rel=1e-12)
    assert point.cbc == pytest.approx((low[7] + high[7]) / 2, rel=1e-12)


def test_points_just_outside_fail():
    table = tables.mos("sg13_lv_pmos", "ss")
    rows, peak = table.curve(0.5, 0.3)
    print(f"pmos ss L = 0.5 um, Vds = 0.3 V: gm/Id {rows[-1][3]} to {rows[peak][3]}, "
          f"Id/W {rows[0][4]} to {rows[-1][4]}")
    table.at(0.5, 0.3, vgs=0.0)
    table.at(0.5, 0.3, vgs=1.2)
    table.at(0.5, 0.3, gm_id=rows[peak][3])
    table.at(0.5, 0.3, gm_id=rows[-1][3])
    table.at(0.5, 0.3, id_w=rows[-1][4])
    for question in (dict(vgs=-1e-6), dict(vgs=1.2 + 1e-6), dict(gm_id=rows[peak][3] + 1e-3),
                     dict(gm_id=rows[-1][3] - 1e-3), dict(id_w=rows[0][4] * 0.9999),
                     dict(id_w=rows[-1][4] * 1.0001)):
        with pytest.raises(tables.RangeError, match="outside the table") as error:
            table.at(0.5, 0.3, **question)
        print(f"  {question}: {error.value}")
    for length, drain in ((0.4, 0.3), (0.5, 0.2)):
        with pytest.raises(tables.RangeError, match="not in the table"):
            table.at(length, drain, vgs=0.5)
    with pytest.raises(ValueError, match="exactly one"):
        table.at(0.5, 0.3, vgs=0.5, id_w=1.0)

    npn = tables.npn("typ")
    npn.at(1, 0.0, 0.1)
    npn.at(1, 0.0, 1000.0)
    for current in (0.1 * 0.9999, 1000.0 * 1.0001):
        with pytest.raises(tables.RangeError, match="outside the table"):
            npn.at(1, 0.0, current)
    with pytest.raises(tables.RangeError, match="not in the table"):
        npn.at(3, 0.0, 10.0)
    with pytest.raises(tables.RangeError, match="outside the table"):
        tables.collector("typ").at(1, 10, 0.65 + 1e-6)


# Broken tables

def broken(tmp_path, name, change):
    shutil.copy(tables.FOLDER / name, tmp_path / name)
    lines = (tmp_path / name).read_text().splitlines()
    (tmp_path / name).write_text("\n".join(change(lines)) + "\n")


def replaced(index, text):
    def change(lines):
        lines[index] = text(lines[index])
        return lines
    return change


@pytest.mark.parametrize("case, change, words", [
    ("unparsed line", replaced(300, lambda line: line.replace(" ", " x", 1)), ":301: unparsed"),
    ("missing column", replaced(300, lambda line: line.rsplit(" ", 1)[0]), ":301: 11 values, not 12"),
    ("header of another device", replaced(1, lambda line: line.replace("nmos", "pmos")),
     ":2: a table of sg13_lv_pmos"),
    ("another corner", replaced(1, lambda line: line.replace("mos_tt", "mos_ss")),
     ":2: a table at mos_ss"),
    ("no generated line", lambda lines: lines[1:], ":1: not a table"),
    ("missing column name", replaced(1, lambda line: line.rsplit(",", 1)[0]), ":2: columns"),
    ("missing row", lambda lines: lines[:300] + lines[301:], "does not rise|another grid"),
    ("no rows", lambda lines: [line for line in lines if line.startswith("#")], "no rows"),
    ("no width note", lambda lines: [line for line in lines if "per finger" not in line],
     "no note of the width"),
    ("a value that is not a number", replaced(300, lambda line: "nan " + line.split(" ", 1)[1]),
     ":301: a value"),
])
def test_broken_mos_table_fails(tmp_path, case, change, words):
    broken(tmp_path, "sg13_lv_nmos_tt.txt", change)
    with pytest.raises(tables.TableError, match=words) as error:
        tables.mos("sg13_lv_nmos", "tt", folder=tmp_path)
    print(f"{case}: {error.value}")
    assert "sg13_lv_nmos_tt.txt" in str(error.value)


def test_missing_and_empty_tables_fail(tmp_path):
    with pytest.raises(tables.TableError, match="npn13G2_typ.txt: no such table") as error:
        tables.npn("typ", folder=tmp_path)
    print(f"missing: {error.value}")
    (tmp_path / "npn13G2_typ.txt").write_text("")
    with pytest.raises(tables.TableError, match="npn13G2_typ.txt: empty") as error:
        tables.npn("typ", folder=tmp_path)
    print(f"empty: {error.value}")
    shutil.copy(tables.FOLDER / "npn13G2_collector_typ.txt", tmp_path / "npn13G2_typ.txt")
    with pytest.raises(tables.TableError, match=":2: columns") as error:
        tables.npn("typ", folder=tmp_path)
    print(f"collector table under the npn table's name: {error.value}")
    with pytest.raises(tables.TableError, match="nokit"):
        tables.mos("sg13_lv_nmos", "nokit")


def test_gm_id_past_its_peak_must_fall(tmp_path):
    path = tables.FOLDER / "sg13_lv_nmos_tt.txt"
    rows = rows_of(path)
    notes = sum(line.startswith("#") for line in path.read_text().splitlines())
    index = next(index for index, row in enumerate(rows)
                 if row[:3] == [0.5, 0.3, 0.8])
    # Raise one strong-inversion gm/Id above its neighbour's
    bump = rows[index - 1][3] + 0.01
    broken(tmp_path, "sg13_lv_nmos_tt.txt",
           replaced(notes + index, lambda line: " ".join(
               line.split()[:3] + [f"{bump:.4g}"] + line.split()[4:])))
    with pytest.raises(tables.TableError, match="rises again") as error:
        tables.mos("sg13_lv_nmos", "tt", folder=tmp_path)
    print(error.value)


# Worst pick

def collector_table(folder, corner, conductances):
    """A small collector table: Nx = 1, Ie = 10 uA, Vbc 0 to 0.3 V."""
    lines = [tables.GENERATED,
             f"# device = npn13G2, corner = hbt_{corner}, temperature = 27 C, columns = "
             + ", ".join(tables.COLLECTOR_COLUMNS)]
    for index, conductance in enumerate(conductances):
        lines.append(f"1 10 {index / 10:g} 9.97 20 {conductance:g} {conductance:g} 2 1.4")
    (folder / f"npn13G2_collector_{corner}.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_largest_conductance_over_corners(tmp_path, order):
    small, large = [1, 2, 3, 4], [1, 2, 8, 5]
    values = dict(typ=large, bcs=small, wcs=small) if order == "largest first" else \
        dict(typ=small, bcs=small, wcs=large)
    for corner, conductances in values.items():
        collector_table(tmp_path, corner, conductances)
    corner, vbc, gout = tables.largest_conductance(1, 10, 0.25, folder=tmp_path)
    print(f"{order}: {corner} at Vbc {vbc} V, {gout} nS")
    assert (corner, vbc, gout) == ("typ" if order == "largest first" else "wcs", 0.2, 8)

    # Bound Vbc below the peak
    corner, vbc, gout = tables.largest_conductance(1, 10, 0.15, folder=tmp_path)
    print(f"{order}, Vbc up to 0.15 V: {corner} at {vbc} V, {gout:.4g} nS")
    assert vbc == 0.15 and gout == pytest.approx(math.sqrt(2 * 8))


# Generator parts

def test_unity_gain_frequency():
    assert generate.unity_gain_frequency([1e6, 1e8], [10.0, 0.1]) == pytest.approx(1e7)
    assert generate.unity_gain_frequency([1e6, 1e7, 1e8], [10.0, 1.0, 0.1]) == pytest.approx(1e7)
    with pytest.raises(RuntimeError, match="not above 1"):
        generate.unity_gain_frequency([1e6, 1e7], [1.0, 0.1])
    with pytest.raises(RuntimeError, match="still"):
        generate.unity_gain_frequency([1e6, 1e7], [10.0, 1.0001])


def test_ngspice_columns_must_parse(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  a \n 0 1\n 0.1 nan?\n")
    with pytest.raises(RuntimeError, match="sweep.txt:3: unparsed"):
        generate.read_columns(path)
    with pytest.raises(RuntimeError, match="wrote no"):
        generate.read_columns(tmp_path / "none.txt")
    path.write_text(" v-sweep  a \n 0 1\n")
    with pytest.raises(RuntimeError, match="no column b"):
        generate.column(*generate.read_columns(path), "b")


# Body-effect tables

# One point of each body table: (L, Id/W, Vsb) at a MOS corner
BODY_POINTS = {"tt": (0.5, 0.1, 0.3), "ss": (2.0, 1.0, 0.6), "ff": (0.13, 0.01, 0.15),
               "sf": (1.0, 5.0, 0.45), "fs": (0.35, 0.005, 0.05)}


@pytest.mark.parametrize("device", tables.MOS_DEVICES)
@pytest.mark.parametrize("corner", tables.MOS_CORNERS)
def test_body_point_resimulated(tmp_path, device, corner):
    path = tables.FOLDER / f"{device}_body_{corner}.txt"
    length, density, source = BODY_POINTS[corner]
    fingers, total, sign, row = point_of(path, device, length, density, source)
    print(f"{path.name}: L = {length} um, Id/W = {density} uA/um, Vsb = {source} V")

    # Force the diode at its density, its source held at Vsb over the bulk
    current = f"{density * total:g}u"
    feed = f"I1 0 g {current}" if sign > 0 else f"I1 g 0 {current}"
    deck = "\n".join([
        f"{device} body point at mos_{corner}", f".lib cornerMOSlv.lib mos_{corner}",
        ".temp 27", ".option reltol=1e-7", f"Vs s 0 {sign * source:g}", feed,
        f"X1 g g s 0 {device} w={total:g}u l={length:g}u ng={fingers}",
        ".control", "set numdgt=14", "op", "let vgs = abs(v(g) - v(s))", "print vgs",
        ".endc", ".end", ""])
    fresh = ngspice.run(deck, tmp_path, ["vgs"])["vgs"][0]
    agree("Vgs (V)", row[3], fresh)
    table = tables.body(device, corner)
    assert table.vgs(length, density, source) == pytest.approx(row[3], rel=1e-12)


def test_body_generator_rewrites_the_committed_table(tmp_path):
    name = "sg13_lv_nmos_body_tt.txt"
    print(f"regenerating {name}")
    function = dict(generate.jobs_list())[name]
    assert function(tmp_path) == (tables.FOLDER / name).read_text()


def test_body_reader_at_a_hand_midpoint_and_past_its_edges():
    path = tables.FOLDER / "sg13_lv_pmos_body_tt.txt"
    table = tables.body("sg13_lv_pmos", "tt")
    corners = {(density, source): row_at(path, 0.5, density, source)[3]
               for density in (0.1, 0.2) for source in (0.3, 0.35)}
    midpoint = table.vgs(0.5, math.sqrt(0.1 * 0.2), 0.325)
    hand = sum(corners.values()) / 4
    print(f"pmos tt L = 0.5 um: Vgs {corners}, midpoint {midpoint:.6f} V, hand {hand:.6f} V")
    assert midpoint == pytest.approx(hand, rel=1e-12)
    shift = table.shift(0.5, 0.1, 0.3)
    assert shift == pytest.approx(corners[(0.1, 0.3)] - row_at(path, 0.5, 0.1, 0)[3], rel=1e-12)
    assert shift > 0.02, "the body effect raises Vgs"

    # Ask just past each edge
    table.vgs(0.5, 0.005, 0.0)
    table.vgs(0.5, 5.0, 0.6)
    for question in ((0.5, 0.005 * 0.9999, 0.3), (0.5, 5.0 * 1.0001, 0.3), (0.5, 0.1, -1e-6),
                     (0.5, 0.1, 0.6 + 1e-6)):
        with pytest.raises(tables.RangeError, match="outside the table") as error:
            table.vgs(*question)
        print(f"  {question}: {error.value}")
    with pytest.raises(tables.RangeError, match="not in the table"):
        table.vgs(0.4, 0.1, 0.3)


@pytest.mark.parametrize("case, change, words", [
    ("unparsed line", replaced(100, lambda line: line.replace(" ", " x", 1)), ":101: unparsed"),
    ("missing column", replaced(100, lambda line: line.rsplit(" ", 1)[0]), ":101: 3 values, not 4"),
    ("another corner", replaced(1, lambda line: line.replace("mos_ss", "mos_tt")),
     ":2: a table at mos_tt"),
    ("no rows", lambda lines: [line for line in lines if line.startswith("#")], "no rows"),
])
def test_broken_body_table_fails(tmp_path, case, change, words):
    broken(tmp_path, "sg13_lv_nmos_body_ss.txt", change)
    with pytest.raises(tables.TableError, match=words) as error:
        tables.body("sg13_lv_nmos", "ss", folder=tmp_path)
    print(f"{case}: {error.value}")
    assert "sg13_lv_nmos_body_ss.txt" in str(error.value)
    with pytest.raises(tables.TableError, match="nokit"):
        tables.body("sg13_lv_nmos", "nokit")
