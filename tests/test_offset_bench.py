"""rr_opamp offset bench and make mc tests."""

import math
import re
from pathlib import Path

import numpy
import pytest

from blocks.rr_opamp import benches, sizing
from blocks.rr_opamp.benches import montecarlo
from henlay import ngspice
from henlay.benches.mirror_simple import chi_square_bound

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "views" / "spice" / "rr_opamp.spice"
BENCH = ROOT / "blocks" / "rr_opamp" / "benches" / "offset.sp"
SAMPLES = 40
JOBS = 2
# The bound on a sample sigma of 40 draws (99.9 %, chi-square): 0.65 to 1.38, so a
# factor of 2 either way fails.
LOW, HIGH = chi_square_bound(SAMPLES)

# The matched pair of each of sizing's offset terms: its instance in the block, its
# subcircuit and the kit's device inside each half.
CONTRIBUTORS = {
    "nmos pair": ("xpin", "rr_opamp_input_n", "nsg13_lv_nmos"),
    "pmos pair": ("xpip", "rr_opamp_input_p", "nsg13_lv_pmos"),
    "top sources": ("xtop", "rr_opamp_fold_top", "nsg13_lv_pmos"),
    "bottom sinks": ("xbot", "rr_opamp_fold_bottom", "nsg13_lv_nmos")}
GAIN_SEEDS = range(1, 13)
GAIN_BAR = 0.15             # the regression's slope against sizing's gm ratio
# The kit's current-factor mismatch (factuo) scatters the points about the line.
LINE_BAR = 0.9


def rows(values, idd=150.0):
    return [{"seed": index + 1, "offset_mv": value, "idd_ua": idd, "offset_low_mv": 0.0,
             "offset_high_mv": 0.0} for index, value in enumerate(values)]


def sizing_sigma(mos, hbt, vdd, label="mid"):
    s = sizing.Sizes()
    d = sizing.Devices(mos, hbt, vdd)
    return sizing.offset_terms(s, d, sizing.corner_figures(s, d))[label]


# Statistics of a fixed sample set.

def test_summary_against_numpy():
    values = [1.25, -0.5, 2.0, -3.75, 0.125, 4.5, -1.0]
    found = montecarlo.summarise(rows(values))
    print(found)
    assert found["mean"] == pytest.approx(numpy.mean(values), abs=1e-12)
    assert found["sigma"] == pytest.approx(numpy.std(values, ddof=1), abs=1e-12)
    assert found["high"] == pytest.approx(numpy.mean(values) + 3 * numpy.std(values, ddof=1))
    assert found["low"] == pytest.approx(numpy.mean(values) - 3 * numpy.std(values, ddof=1))
    assert found["yield_pct"] == pytest.approx(100.0)
    assert (found["worst_seed"], found["worst_mv"]) == (6, 4.5)


def test_yield_just_past_the_limit():
    assert montecarlo.summarise(rows([6.0, -6.0, 0.0]))["yield_pct"] == pytest.approx(100.0)
    assert montecarlo.summarise(rows([6.001, -6.0, 0.0]))["yield_pct"] == pytest.approx(200 / 3)
    assert montecarlo.summarise(rows([6.0, -6.001, 0.0]))["yield_pct"] == pytest.approx(200 / 3)


def test_met_just_past_the_limit():
    # Take two samples at m +- d: their sigma is d sqrt(2), so m + 3 sigma = m + 3 sqrt(2) d
    d = 1.0
    edge = 6.0 - 3 * math.sqrt(2) * d
    assert montecarlo.summarise(rows([edge - 0.001 + d, edge - 0.001 - d]))["met"]
    assert not montecarlo.summarise(rows([edge + 0.001 + d, edge + 0.001 - d]))["met"]
    assert not montecarlo.summarise(rows([-edge - 0.001 + d, -edge - 0.001 - d]))["met"]


@pytest.mark.parametrize("values, worst", [([2.0, -3.0], -3.0), ([-3.0, 2.0], -3.0),
                                           ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_worst_sample_by_magnitude_in_both_orders(values, worst):
    assert montecarlo.summarise(rows(values))["worst_mv"] == worst


def test_dead_sample_counts_against_the_yield_and_leaves_the_sigma():
    samples = rows([1.0, -1.0, 0.5]) + [{"seed": 4, "offset_mv": 400.0, "idd_ua": 59.9,
                                         "offset_low_mv": 0.0, "offset_high_mv": 0.0}]
    found = montecarlo.summarise(samples)
    assert found["dead"] == [4]
    assert found["yield_pct"] == pytest.approx(75.0)
    assert found["sigma"] == pytest.approx(numpy.std([1.0, -1.0, 0.5], ddof=1))
    samples[-1]["idd_ua"] = 60.0
    assert montecarlo.summarise(samples)["dead"] == []


def test_too_few_live_samples_fail():
    with pytest.raises(montecarlo.SampleError, match="too few"):
        montecarlo.summarise(rows([1.0], idd=5.0) + rows([2.0]))


# Sample files.

def test_sample_file_keeps_every_sample(tmp_path):
    samples = rows([1.5, -0.25]) + [{"seed": 3, "error": "ngspice exit code 1"}]
    montecarlo.write_samples(tmp_path / "samples.csv", samples)
    back = montecarlo.read_samples(tmp_path / "samples.csv")
    assert back == samples


def test_sample_file_without_the_rails(tmp_path):
    samples = [{"seed": 1, "offset_mv": 0.5, "idd_ua": 150.0}]
    montecarlo.write_samples(tmp_path / "samples.csv", samples)
    assert montecarlo.read_samples(tmp_path / "samples.csv") == samples


def test_missing_sample_file_fails(tmp_path):
    with pytest.raises(montecarlo.SampleError, match="no sample file"):
        montecarlo.read_samples(tmp_path / "absent.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("seed,offset_mv\n1,2\n", "header"),
    ("seed,offset_mv,idd_ua,offset_low_mv,offset_high_mv,error\n", "no samples"),
    ("seed,offset_mv,idd_ua,offset_low_mv,offset_high_mv,error\n1,0.5,150,0.1\n", "fields"),
    ("seed,offset_mv,idd_ua,offset_low_mv,offset_high_mv,error\n1,0.5x,150,0.1,0.2,\n", "read"),
    ("seed,offset_mv,idd_ua,offset_low_mv,offset_high_mv,error\n1,nan,150,0.1,0.2,\n", "read"),
    ("seed,offset_mv,idd_ua,offset_low_mv,offset_high_mv,error\n1,,150,0.1,0.2,\n", "read"),
    ("seed,offset_mv,idd_ua,offset_low_mv,offset_high_mv,error\n1,0.5,,0.1,0.2,\n", "read"),
    ("seed,offset_mv,idd_ua,offset_low_mv,offset_high_mv,error\n"
     "1,0.5,150,0.1,0.2,\n1,0.6,150,0.1,0.2,\n", "again")])
def test_garbled_sample_file_fails(tmp_path, text, message):
    path = tmp_path / "samples.csv"
    path.write_text(text)
    with pytest.raises(montecarlo.SampleError, match=message):
        montecarlo.read_samples(path)


# The netlist with mismatch on some devices alone.

def test_mismatch_kept_on_named_devices_only():
    text = montecarlo.only(NETLIST.read_text(), {"rr_opamp_input_n": ("XMA", "XMB")})
    lines = [line for line in text.splitlines() if line.startswith("X")
             and set(line.split()) & set(montecarlo.KIT_DEVICES)]
    kept = [line for line in lines if "mm_ok=0" not in line]
    print(kept)
    assert len(kept) == 2 and all(line.startswith(("XMA DA GA S VSS", "XMB DB GB S VSS"))
                                  for line in kept)
    for device in montecarlo.KIT_DEVICES:
        assert any(device in line for line in lines), device


def test_mismatch_on_a_missing_device_fails():
    with pytest.raises(montecarlo.SampleError, match="XMC in rr_opamp_input_n"):
        montecarlo.only(NETLIST.read_text(), {"rr_opamp_input_n": ("XMA", "XMC")})


def test_histogram_holds_every_sample():
    svg = montecarlo.histogram_svg([("a", [0.1, 0.2, -7.0, 9.0]), ("b", [1.0])])
    assert svg.startswith("<svg") and svg.rstrip().endswith("</svg>")
    assert "tallest 2" in svg


def test_document_without_markers_fails(tmp_path):
    path = tmp_path / "doc.md"
    path.write_text("# no markers\n")
    with pytest.raises(montecarlo.SampleError, match="markers"):
        montecarlo.update_doc(path, ["x"])


def test_document_figures_replaced_between_markers(tmp_path):
    path = tmp_path / "doc.md"
    path.write_text(f"head\n{montecarlo.DOC_BEGIN}\nold\n{montecarlo.DOC_END}\ntail\n")
    montecarlo.update_doc(path, ["new"])
    assert path.read_text() == f"head\n{montecarlo.DOC_BEGIN}\nnew\n{montecarlo.DOC_END}\ntail\n"


# The bench itself.

def test_bench_reads_no_device_and_no_inner_net():
    text = BENCH.read_text()
    assert benches.device_reads(text) == []
    assert benches.inner_nets(text) == set()


# Sizing's offset against the bench.

@pytest.fixture(scope="module")
def worst_point():
    """Sizing's point of the largest offset at mid-supply over the table's 18."""
    found = []
    for mos, hbt in sizing.SPEC_CORNERS:
        for vdd in sizing.SUPPLIES:
            terms = sizing_sigma(mos, hbt, vdd)
            found.append((math.sqrt(2 * sum(terms.values())), (mos, hbt, vdd)))
    return max(found)[1]


def bench_sigma(tmp_path, mos, hbt, vdd):
    samples = montecarlo.sample(mos, hbt, vdd, range(1, SAMPLES + 1), NETLIST, tmp_path, JOBS)
    failed = [row for row in samples if "error" in row]
    assert not failed, f"{len(failed)} samples failed: {failed[0]['error']}"
    return montecarlo.summarise(samples)


@pytest.mark.parametrize("where", ["tt", "worst"])
def test_sizing_sigma_against_the_bench(tmp_path, worst_point, where):
    mos, hbt, vdd = ("tt", "typ", 1.2) if where == "tt" else worst_point
    print(f"running {SAMPLES} offset samples at {mos}_{hbt}, {vdd} V")
    estimate = math.sqrt(2 * sum(sizing_sigma(mos, hbt, vdd).values()))
    found = bench_sigma(tmp_path, mos, hbt, vdd)
    ratio = found["sigma"] / estimate
    print(f"{mos}_{hbt}, {vdd} V: bench sigma {found['sigma']:.3f} mV (mean "
          f"{found['mean']:+.3f} mV), sizing {estimate:.3f} mV, ratio {ratio:.3f}; "
          f"bound {LOW:.2f} to {HIGH:.2f}")
    assert LOW <= ratio <= HIGH
    assert not found["dead"]


def largest_terms():
    terms = sizing_sigma("tt", "typ", 1.2)
    return sorted(terms, key=terms.get, reverse=True)[:3]


def with_thresholds(text, instance, device):
    """The offset bench printing the kit's drawn threshold shift of both halves of one
    pair (a device read: this test runs on the schematic only)."""
    reads = [f"let dv{half} = 1e3*@n.xdut.{instance}.xm{half}.{device}[delvto]"
             for half in ("a", "b")]
    return text.replace("print offset_mv idd_ua",
                        "print offset_mv idd_ua\n" + "\n".join(reads) + "\nprint dva dvb")


@pytest.mark.parametrize("term", largest_terms())
def test_largest_contributors_alone(tmp_path, term):
    """Mismatch on one matched pair alone (the kit's mm_ok=0 on every other device): the
    offset against the drawn threshold difference of its halves is a line whose slope is
    the pair's gm over gm_in."""
    instance, name, device = CONTRIBUTORS[term]
    netlist = tmp_path / "only.spice"
    netlist.write_text(montecarlo.only(NETLIST.read_text(), {name: ("XMA", "XMB")}))
    deck = tmp_path / "offset.sp"
    deck.write_text(with_thresholds(BENCH.read_text(), instance, device))
    # Take sizing's gm ratio back out of its term: term = ratio^2 A_VT^2 / (W L)
    s = sizing.Sizes()
    areas = {"nmos pair": s.width_n * s.input_n[1], "pmos pair": s.width_p * s.input_p[1],
             "top sources": s.top_w * s.top[1], "bottom sinks": s.bottom_w * s.bottom[1]}
    avt = sizing.kit_mismatch("nmos" if "nmos" in device else "pmos")[0] * 1000
    ratio = math.sqrt(sizing_sigma("tt", "typ", 1.2)[term] * areas[term]) / avt
    print(f"running {len(GAIN_SEEDS)} offset samples at tt, 1.2 V with mismatch on {term} alone")
    shifts, offsets = [], []
    for seed in GAIN_SEEDS:
        head = montecarlo.header("tt", "typ", 1.2, netlist, seed)
        found = ngspice.run(benches.deck(deck, head), tmp_path / f"seed_{seed}",
                            ["offset_mv", "dva", "dvb"])
        shifts.append(found["dva"][0] - found["dvb"][0])
        offsets.append(found["offset_mv"][0])
    slope, _ = numpy.polyfit(shifts, offsets, 1)
    spread = numpy.corrcoef(shifts, offsets)[0, 1]
    print(f"{term}: offset against dVT(A) - dVT(B): slope {slope:+.4f}, correlation "
          f"{spread:+.3f}; sizing's gm ratio {ratio:.4f}")
    assert abs(spread) > LINE_BAR
    assert abs(abs(slope) / ratio - 1) <= GAIN_BAR


def test_rails_summarised_only_where_every_sample_has_them():
    samples = rows([1.0, -1.0, 0.5])
    for row, value in zip(samples, (0.5, -0.5, 1.5)):
        row["offset_low_mv"] = value
    found = montecarlo.summarise(samples)
    assert found["offset_low_mv"] == pytest.approx((0.5, 1.0))
    del samples[1]["offset_high_mv"]
    assert "offset_high_mv" not in montecarlo.summarise(samples)
    assert "not run" in montecarlo.table([("tt", montecarlo.summarise(samples))])[2]


def test_contributors_named_in_sizing():
    terms = sizing_sigma("tt", "typ", 1.2)
    assert set(terms) == set(CONTRIBUTORS)
    text = NETLIST.read_text()
    for instance, name, _ in CONTRIBUTORS.values():
        assert re.search(rf"^{instance} .* {name}$", text, re.M | re.I), instance


def test_mismatch_off_everywhere_gives_one_offset(tmp_path):
    """With mm_ok=0 on every kit device, two seeds draw nothing and agree."""
    netlist = tmp_path / "none.spice"
    netlist.write_text(montecarlo.only(NETLIST.read_text(), {}))
    found = [ngspice.run(benches.deck(BENCH, montecarlo.header("tt", "typ", 1.2, netlist, seed)),
                         tmp_path / f"seed_{seed}", ["offset_mv"])["offset_mv"][0]
             for seed in (1, 2)]
    print(f"offsets without mismatch, seeds 1 and 2: {found[0]:+.6f}, {found[1]:+.6f} mV")
    assert found[0] == found[1]
