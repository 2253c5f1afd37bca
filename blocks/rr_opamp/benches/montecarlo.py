"""rr_opamp offset Monte Carlo."""

from __future__ import annotations

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from blocks.rr_opamp import benches, sizing
from henlay import ngspice

ROOT = Path(__file__).resolve().parents[3]
BENCH = Path(__file__).resolve().parent / "offset.sp"
RAILS = Path(__file__).resolve().parent / "offset_rails.sp"
NETLIST = ROOT / "views" / "spice" / "rr_opamp.spice"
DOC = ROOT / "doc" / "rr_opamp.md"

SAMPLES = 500
# tt at the table's centre supply, and the point where sizing's offset is largest.
POINTS = (("tt", "typ", 1.2), ("ff", "wcs", 1.26))
LIMIT_MV = 6.0                 # the specification's offset row, mean +- 3 sigma
# A live sample draws about 110 uA to 250 uA; a dead reference leaves well under 10 uA.
LIVE_UA = 60.0
FIELDS = ("seed", "offset_mv", "idd_ua", "offset_low_mv", "offset_high_mv")
FIGURES = FIELDS[1:]
ROW_FIGURES = ("offset_mv", "idd_ua")
RAIL_FIGURES = ("offset_low_mv", "offset_high_mv")
# The kit's devices whose mismatch an instance's mm_ok=0 turns off.
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "npn13G2", "cap_cmim")
DOC_BEGIN = "<!-- make mc: begin (written by blocks/rr_opamp/benches/montecarlo.py) -->"
DOC_END = "<!-- make mc: end -->"


class SampleError(RuntimeError):
    """A sample file that is missing, garbled or empty, or a netlist that can't be read."""


def header(mos: str, hbt: str, vdd: float, netlist: Path, seed: int) -> str:
    """The kit's mismatch models at a corner, the sample's seed and the block's netlist."""
    return "\n".join(benches.models(mos, hbt, mismatch=True)
                     + [f".option seed={seed}", f".param vdd={vdd}", f".include {netlist}"])


def only(netlist: str, keep: dict) -> str:
    """The netlist with the kit's mismatch off (mm_ok=0) on every kit device but those
    that keep names, as {subcircuit: instances}. A kept device that is not found fails."""
    found = set()
    lines = []
    subcircuit = ""
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1]
        elif words and words[0].lower() == ".ends":
            subcircuit = ""
        elif words and words[0][0] in "xX" and any(word in KIT_DEVICES for word in words):
            if words[0] in keep.get(subcircuit, ()):
                found.add((subcircuit, words[0]))
            else:
                line += " mm_ok=0"
        lines.append(line)
    wanted = {(name, device) for name, devices in keep.items() for device in devices}
    if wanted - found:
        missing = ", ".join(f"{device} in {name}" for name, device in sorted(wanted - found))
        raise SampleError(f"no kit device {missing} in the netlist")
    return "\n".join(lines) + "\n"


def run(case: tuple) -> dict:
    """One sample: the offset bench at one point and seed, and with rails set the offsets
    near the rails from the same seed; an error is kept, not raised."""
    mos, hbt, vdd, seed, netlist, folder, rails = case
    head = header(mos, hbt, vdd, netlist, seed)
    found = {"seed": seed}
    try:
        figures = ngspice.run(benches.deck(BENCH, head), folder, list(ROW_FIGURES))
        if rails:
            figures.update(ngspice.run(benches.deck(RAILS, head), folder / "rails",
                                       list(RAIL_FIGURES)))
        found.update({name: values[0] for name, values in figures.items()})
    except RuntimeError as error:
        found = {"seed": seed, "error": str(error).splitlines()[0]}
    return found


def sample(mos: str, hbt: str, vdd: float, seeds, netlist: Path, build: Path,
           jobs: int = 2, rails: bool = False, report=print) -> list:
    """Run the bench for each seed, one folder and one ngspice thread a worker."""
    cases = [(mos, hbt, vdd, seed, netlist, Path(build) / f"seed_{seed}", rails)
             for seed in seeds]
    rows = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for count, row in enumerate(pool.map(run, cases), start=1):
            rows.append(row)
            if count % 50 == 0 or count == len(cases):
                report(f"  {mos}_{hbt} {vdd} V: {count} of {len(cases)} samples")
    return rows


def write_samples(path: Path, rows: list) -> None:
    """The samples as CSV; a sample that gave no figures is a row with its error."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS + ("error",))
        for row in rows:
            writer.writerow([row["seed"]] + [repr(row[name]) if name in row else ""
                                              for name in FIGURES] + [row.get("error", "")])


def read_samples(path: Path) -> list:
    """The samples of a file that write_samples made. A missing file, a wrong header, a
    short or unparsed line, a missing row figure, a repeated seed or no sample at all
    fails; the rails' offsets may be missing."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"no sample file {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    expected = list(FIELDS) + ["error"]
    if not lines or lines[0] != expected:
        raise SampleError(f"{path}: the header is not {','.join(expected)}")
    rows, seeds = [], set()
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(expected):
            raise SampleError(f"{path}, line {number}: {len(line)} fields, not {len(expected)}")
        try:
            seed = int(line[0])
            row = {"seed": seed}
            if line[-1]:
                row["error"] = line[-1]
            else:
                for name, text in zip(FIGURES, line[1:-1]):
                    # Leave out the rails' offsets of a run without them
                    if not text and name in RAIL_FIGURES:
                        continue
                    row[name] = float(text)
                    if not math.isfinite(row[name]):
                        raise ValueError(f"{name} = {text}")
        except ValueError as error:
            raise SampleError(f"{path}, line {number}: can't read {line}: {error}") from None
        if seed in seeds:
            raise SampleError(f"{path}, line {number}: seed {seed} again")
        seeds.add(seed)
        rows.append(row)
    if not rows:
        raise SampleError(f"{path}: no samples")
    return rows


def summarise(rows: list, limit: float = LIMIT_MV, live: float = LIVE_UA) -> dict:
    """Mean, sigma and mean +- 3 sigma of the live samples' offsets; the yield of all
    samples against the limit, a failed or dead sample counting as a miss; the worst
    live sample by its magnitude."""
    failed = [row["seed"] for row in rows if "error" in row]
    dead = [row["seed"] for row in rows if "error" not in row and row["idd_ua"] < live]
    good = [row for row in rows if "error" not in row and row["idd_ua"] >= live]
    if len(good) < 2:
        raise SampleError(f"{len(good)} live samples of {len(rows)}: too few for a sigma")
    values = numpy.array([row["offset_mv"] for row in good])
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    worst = max(good, key=lambda row: abs(row["offset_mv"]))
    passed = sum(1 for row in good if abs(row["offset_mv"]) <= limit)
    found = {"samples": len(rows), "failed": failed, "dead": dead, "mean": mean,
             "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
             "yield_pct": 100.0 * passed / len(rows), "worst_seed": worst["seed"],
             "worst_mv": worst["offset_mv"], "limit": limit,
             "met": -limit <= mean - 3 * sigma and mean + 3 * sigma <= limit}

    # Add the offsets near the rails, for information, where every live sample has them.
    for name in RAIL_FIGURES:
        if all(name in row for row in good):
            values = numpy.array([row[name] for row in good])
            found[name] = (float(values.mean()), float(values.std(ddof=1)))
    return found


def table(results: list) -> list:
    """Markdown lines, one row a point: (where, summary) pairs."""
    lines = ["| point | samples | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | "
             "mean + 3 sigma (mV) | yield within 6 mV | worst sample (mV) | dead or failed | "
             "0.15 VDD: mean, sigma (mV) | 0.85 VDD: mean, sigma (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for where, s in results:
        rails = [f"{s[name][0]:+.3f}, {s[name][1]:.3f}" if name in s else "not run"
                 for name in RAIL_FIGURES]
        lines.append(f"| {where} | {s['samples']} | {s['mean']:+.3f} | {s['sigma']:.3f} | "
                     f"{s['low']:+.2f} | {s['high']:+.2f} | {s['yield_pct']:.1f} % | "
                     f"{s['worst_mv']:+.2f} (seed {s['worst_seed']}) | "
                     f"{len(s['dead']) + len(s['failed'])} | {rails[0]} | {rails[1]} |")
    return lines


def histogram_svg(series: list, limit: float = LIMIT_MV, bins: int = 40) -> str:
    """A histogram of each point's offsets on one axis from -limit to +limit, as SVG:
    series is (label, values) pairs; values beyond the axis fall in its end bins."""
    width, height, margin = 640, 320, 40
    edges = numpy.linspace(-limit, limit, bins + 1)
    colours = ("#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad")
    counts = [numpy.histogram(numpy.clip(values, -limit, limit), edges)[0] for _, values in series]
    tallest = max(int(c.max()) for c in counts) or 1
    step = (width - 2 * margin) / bins
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="sans-serif" font-size="11">',
             f'<rect width="{width}" height="{height}" fill="white"/>']
    for index, (count, (label, _)) in enumerate(zip(counts, series)):
        colour = colours[index % len(colours)]
        for k, n in enumerate(count):
            if n:
                bar = (height - 2 * margin) * n / tallest
                parts.append(f'<rect x="{margin + k * step:.1f}" y="{height - margin - bar:.1f}" '
                             f'width="{step:.1f}" height="{bar:.1f}" fill="{colour}" '
                             f'fill-opacity="0.45"/>')
        parts.append(f'<text x="{margin + 8}" y="{margin + 14 * index}" fill="{colour}">'
                     f'{label}</text>')
    axis = height - margin
    parts.append(f'<line x1="{margin}" y1="{axis}" x2="{width - margin}" y2="{axis}" stroke="black"/>')
    for value in numpy.linspace(-limit, limit, 7):
        x = margin + (value + limit) / (2 * limit) * (width - 2 * margin)
        parts.append(f'<text x="{x:.1f}" y="{axis + 15}" text-anchor="middle">{value:g}</text>')
    parts.append(f'<text x="{width / 2}" y="{height - 6}" text-anchor="middle">'
                 f'input offset (mV); the axis spans the offset row, +-{limit:g} mV</text>')
    parts.append(f'<text x="{margin}" y="{margin - 12}">samples a bin, tallest {tallest}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def update_doc(path: Path, lines: list) -> None:
    """Replace the text between the make mc markers of the document."""
    text = Path(path).read_text()
    if text.count(DOC_BEGIN) != 1 or text.count(DOC_END) != 1:
        raise SampleError(f"{path} has no single pair of make mc markers")
    head, rest = text.split(DOC_BEGIN)
    _, tail = rest.split(DOC_END)
    Path(path).write_text(head + DOC_BEGIN + "\n" + "\n".join(lines) + "\n" + DOC_END + tail)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="blocks.rr_opamp.benches.montecarlo",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--build", type=Path, default=Path("build/mc"))
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.samples < 2:
        print("make mc: at least 2 samples", file=sys.stderr)
        return 1
    build = args.build.resolve()
    print(f"make mc: {args.samples} samples at {len(POINTS)} points on {args.jobs} workers",
          flush=True)

    # Run the samples of each point, then read them back from the files written.
    results, series = [], []
    try:
        for mos, hbt, vdd in POINTS:
            where = sizing.Devices(mos, hbt, vdd).where
            folder = build / f"{mos}_{hbt}_{vdd}"
            rows = sample(mos, hbt, vdd, range(1, args.samples + 1), args.netlist.resolve(),
                          folder / "runs", args.jobs, rails=True)
            write_samples(folder / "samples.csv", rows)
            summary = summarise(read_samples(folder / "samples.csv"))
            results.append((where, summary))
            series.append((where, [row["offset_mv"] for row in rows if "error" not in row]))
            print(f"  {where}: mean {summary['mean']:+.3f} mV, sigma {summary['sigma']:.3f} mV, "
                  f"yield {summary['yield_pct']:.1f} %", flush=True)
    except (OSError, SampleError) as error:
        print(f"make mc: {error}", file=sys.stderr)
        return 1

    # Write the table, the histogram and the document's figures.
    lines = table(results)
    (build / "table.md").write_text("\n".join(lines) + "\n")
    (build / "histogram.svg").write_text(histogram_svg(series))
    run = (f"Made by make mc ({args.samples} samples a point, seeds 1 to {args.samples}, "
           f"on {args.netlist.name}); the histogram is build/mc/histogram.svg.")
    update_doc(args.doc, ["", run, ""] + lines + [""])
    print(f"make mc: wrote {build / 'table.md'}, {build / 'histogram.svg'} and {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
