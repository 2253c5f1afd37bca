"""rr_opamp in plain benches."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from blocks.rr_opamp import sizing
from henlay import ngspice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "views" / "spice" / "rr_opamp.spice"
# V(OUT) must sit this close to its expected level.
TOLERANCE_MV = 10.0
LOAD = ["RL out mid 10k", "CL out 0 5p"]
SUPPLY = ["Vdd vdd 0 {vdd}", "Vmid mid 0 {vdd/2}"]

# Each bench: its circuit and the share of VDD that OUT must reach.
BENCHES = {
    "buffer at 0.15 VDD": (SUPPLY + ["Vin inp 0 {0.15*vdd}", "Xdut vdd 0 inp out out rr_opamp"]
                           + LOAD, 0.15),
    "buffer at 0.5 VDD": (SUPPLY + ["Vin inp 0 {0.5*vdd}", "Xdut vdd 0 inp out out rr_opamp"]
                          + LOAD, 0.5),
    "buffer at 0.85 VDD": (SUPPLY + ["Vin inp 0 {0.85*vdd}", "Xdut vdd 0 inp out out rr_opamp"]
                           + LOAD, 0.85),
    "inverting unity gain": (SUPPLY + ["Vin in 0 {vdd/2}", "R1 in inn 10k", "R2 inn out 10k",
                                       "Xdut vdd 0 mid inn out rr_opamp"] + LOAD, 0.5),
    "broken-loop buffer": (SUPPLY + ["Vin inp 0 {vdd/2}", "Vac ac 0 dc 0 ac 1",
                                     "Xdut vdd 0 inp inn out rr_opamp", "LB out inn 1G",
                                     "CB inn ac 1"] + LOAD, 0.5),
}


def models(mos, hbt):
    return [f".lib cornerMOSlv.lib mos_{mos}", ".lib cornerRES.lib res_typ",
            ".lib cornerCAP.lib cap_typ", f".lib cornerHBT.lib hbt_{hbt}", ".temp 27"]


def deck(name, mos, hbt, vdd, netlist=NETLIST):
    """One plain bench: no nodeset, no option, and ngspice's transient fallback off, so
    only its own steps can find the operating point."""
    lines, share = BENCHES[name]
    return "\n".join([f"rr_opamp plain bench: {name}", *models(mos, hbt), f".include {netlist}",
                      f".param vdd={vdd}", *lines, ".control", "optran 1 1 1 0 0 0", "op",
                      f"let error_mv = 1000*(v(out) - {share * vdd:.6g})", "print error_mv",
                      ".endc", ".end", ""])


def run(case, folder, netlist=NETLIST):
    name, mos, hbt, vdd = case
    where = f"{mos if mos == 'tt' else mos + '_' + hbt}, {vdd} V, {name}"
    try:
        found = ngspice.run(deck(name, mos, hbt, vdd, netlist), folder, ["error_mv"])
    except RuntimeError as error:
        return where, None, str(error)
    log = (Path(folder) / "run.txt").read_text()
    if "Transient op" in log or "could not be simulated" in log:
        return where, None, "no operating point by ngspice's own steps"
    return where, found["error_mv"][0], ""


def test_every_plain_bench_finds_its_operating_point(tmp_path):
    cases = [(name, mos, hbt, vdd) for mos, hbt in sizing.SPEC_CORNERS
             for vdd in sizing.SUPPLIES for name in BENCHES]
    folders = [tmp_path / f"run{index}" for index in range(len(cases))]
    print(f"{len(cases)} plain benches without nodesets or options, two at a time")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, cases, folders))
    failed = []
    for where, error_mv, reason in results:
        if error_mv is None:
            failed.append(f"{where}: {reason}")
        elif abs(error_mv) > TOLERANCE_MV:
            failed.append(f"{where}: V(OUT) {error_mv:+.2f} mV from its level")
    worst = max((abs(error) for _, error, _ in results if error is not None), default=0.0)
    print(f"{len(results) - len(failed)} of {len(results)} pass; V(OUT) within {worst:.3f} mV")
    for line in failed:
        print(f"  {line}")
    assert not failed


def test_a_missing_netlist_fails(tmp_path):
    where, error_mv, reason = run(("buffer at 0.5 VDD", "tt", "typ", 1.14), tmp_path,
                                  tmp_path / "none.spice")
    print(f"{where}: {reason}")
    assert error_mv is None and "ngspice" in reason


def test_an_output_off_its_level_is_read(tmp_path):
    # Take a stand-in that holds OUT at VSS: the buffer at 0.15 VDD reads -171 mV
    standin = tmp_path / "standin.spice"
    standin.write_text(".subckt rr_opamp VDD VSS INP INN OUT\nRO OUT VSS 1\n"
                       "RI INP VSS 1meg\nRN INN VSS 1meg\nRD VDD VSS 1meg\n.ends\n")
    where, error_mv, reason = run(("buffer at 0.15 VDD", "tt", "typ", 1.14), tmp_path / "run",
                                  standin)
    print(f"{where}: {error_mv} mV")
    assert error_mv == pytest.approx(-171.0, abs=0.5)
    assert abs(error_mv) > TOLERANCE_MV
