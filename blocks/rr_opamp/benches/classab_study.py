"""rr_opamp class-AB study."""

from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from blocks.rr_opamp import benches, sizing
from blocks.rr_opamp.benches import fft
from henlay import ngspice

ROOT = Path(__file__).resolve().parents[3]
BENCHES = Path(__file__).resolve().parent
NETLIST = ROOT / "views" / "spice" / "rr_opamp.spice"
# The devices of the class-AB loop and its replica stacks; MIH is the source of Ih.
LOOP = ("MIH", "MSN", "MSND", "MSNA", "MSNB", "MSP1", "MSP2", "MSPD", "MSPA", "MSP3", "MT1",
        "MT2", "MT3", "MT4", "MCL", "MCR", "MCT", "MCM", "MCD", "MVNS", "MCX", "MCND", "MVPS",
        "MNR1", "MNR2", "MPR1", "MPR2", "MABN", "MABP")
# The points where each device is removed in turn.
REMOVAL_POINTS = (("tt", "typ", 1.14), ("ss", "wcs", 1.14))
QUIESCENT = """
* Take the buffer at mid-supply for the quiescent output current
Vdd vdd 0 {vdd}
Vin inp 0 {vdd/2}
Vmid mid 0 {vdd/2}
Xdut vdd 0 inp out out rr_opamp
RL out mid 10k
CL out 0 5p
.control
optran 1 1 1 0 0 0
op
let iq_ua = 1e6*abs(@n.xdut.xmno.nsg13_lv_nmos[ids])
print iq_ua
.endc
.end
"""


class StudyError(RuntimeError):
    """A device that is not in the netlist, or a netlist that cannot be read."""


def without(netlist: str, device: str) -> str:
    """The block's netlist with the instance X<device> of its top cell removed."""
    pattern = re.compile(rf"^X{device} .*\n", re.M)
    if len(pattern.findall(netlist)) != 1:
        raise StudyError(f"no single instance X{device} in the netlist")
    return pattern.sub("", netlist, count=1)


def header(mos: str, hbt: str, vdd: float, netlist: Path) -> str:
    return "\n".join(benches.models(mos, hbt) + [f".param vdd={vdd}", f".include {netlist}"])


def run(case: tuple) -> dict:
    """THD, the least output-device current over the record and the quiescent current
    of one netlist at one point; a run that finds no operating point gives None."""
    name, mos, hbt, vdd, netlist, folder = case
    head = header(mos, hbt, vdd, netlist)
    found = {"case": name, "where": sizing.Devices(mos, hbt, vdd).where}
    try:
        ngspice.run(benches.deck(BENCHES / "thd.sp", head), folder / "thd", [])
        record, times, values = fft.read(folder / "thd" / fft.RECORD)
        cycles = fft.check(record, times)
        found["thd_db"] = fft.figures(fft.harmonics(values, cycles))["thd_db"]
        least = ngspice.run(benches.deck(BENCHES / "schematic" / "thd_currents.sp", head),
                            folder / "currents", ["imin_out_ua"])
        found["imin_out_ua"] = least["imin_out_ua"][0]
        quiescent = ngspice.run(f"rr_opamp quiescent current\n{head}\n{QUIESCENT}",
                                folder / "quiescent", ["iq_ua"])
        found["iq_ua"] = quiescent["iq_ua"][0]
    except (RuntimeError, fft.RecordError) as error:
        found["error"] = str(error).splitlines()[0]
    return found


def cases(netlist: Path, build: Path) -> list:
    """Every run of the study: the block with and without Ih at every point of the
    table, and without each other device of the loop at the removal points."""
    text = netlist.read_text()
    variants = build / "netlists"
    variants.mkdir(parents=True, exist_ok=True)
    paths = {"intact": netlist}
    for device in LOOP:
        path = variants / f"without_{device}.spice"
        path.write_text(without(text, device))
        paths[f"without {device}"] = path
    found = []
    for mos, hbt in sizing.SPEC_CORNERS:
        for vdd in sizing.SUPPLIES:
            for name in ("intact", "without MIH"):
                found.append((name, mos, hbt, vdd, paths[name], build / f"{name}_{mos}_{hbt}_{vdd}"))
    for mos, hbt, vdd in REMOVAL_POINTS:
        for device in LOOP[1:]:
            name = f"without {device}"
            found.append((name, mos, hbt, vdd, paths[name], build / f"{name}_{mos}_{hbt}_{vdd}"))
    return found


def line(result: dict) -> str:
    if "error" in result:
        return f"| {result['case']} | {result['where']} | no result: {result['error']} | | |"
    return (f"| {result['case']} | {result['where']} | {result['thd_db']:.1f} | "
            f"{result['iq_ua']:.1f} | {result['imin_out_ua']:.2f} |")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="blocks.rr_opamp.benches.classab_study",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--build", type=Path, default=Path("build/classab_study"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        runs = cases(args.netlist, args.build.resolve())
    except (OSError, StudyError) as error:
        print(f"classab study: {error}", file=sys.stderr)
        return 1
    print(f"classab study: {len(runs)} runs on {args.jobs} workers", flush=True)
    lines = ["| case | point | THD (dB) | quiescent (uA) | least output current (uA) |",
             "|---|---|---|---|---|"]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for result in pool.map(run, runs):
            lines.append(line(result))
            print(lines[-1], flush=True)
    (args.build / "table.md").write_text("\n".join(lines) + "\n")
    print(f"classab study: {args.build / 'table.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
