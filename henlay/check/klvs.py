"""Kit KLayout LVS over the sweep.

    python -m henlay.check.klvs [SWEEP ...] --build build [--jobs N]

Needs BUILD/gds/NAME.gds and BUILD/cdl/NAME.cdl from henlay.build. Runs
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py once per drawn case in
BUILD/klvs/NAME and keeps what the deck printed in BUILD/klvs/NAME/run.txt. A case
passes only on the deck's explicit match. A case listed as a miss (henlay:klvs:...) may
fail, and must not pass.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from henlay import sweep

DECK = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
# A safety net only: the slowest case of mirror_simple.toml, mirror_simple_p_min, took
# 5.7 s in the first sweep run with 2 workers (35 s wall for 11 cases). Hitting it is a
# failure.
TIMEOUT_S = 600.0

# The deck's summary table, e.g. "... | INFO    | | Status           | PASS   |".
STATUS = re.compile(r"\|\s*Status\s*\|\s*([^|\n]*?)\s*\|")
# run_lvs.py writes its outcome into the table's Outcome row; a bare line is read too.
OUTCOME = re.compile(r"Comparison mode:\s*([^|\n]*?)\s*(?:\||$)", re.MULTILINE)
MATCH = "PASS (netlists match)."
# The KLayout comparison's own words on a mismatch, printed above the summary.
MISMATCH = "Netlists don't match"
# Colour codes appear when the deck thinks it writes to a terminal.
ANSI = re.compile(r"\x1b\[[0-9;]*m")


def deck() -> Path:
    """The kit's run_lvs.py under $PDK_ROOT; fails with a message if there is none."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must hold ihp-sg13g2")
    path = Path(root) / DECK
    if not path.is_file():
        raise RuntimeError(f"no LVS deck at {path} (PDK_ROOT = {root})")
    return path


def verdict(log_text: str) -> tuple:
    """(ok, reason) from the deck's printed log.

    ok only when every Status row says PASS and every 'Comparison mode:' line says the
    netlists match, with at least one of each. run_lvs.py sets Status to PASS for any
    outcome that holds the word PASS, even 'no explicit PASS/FAIL signature found', so
    the Status row alone proves nothing.
    """
    text = ANSI.sub("", log_text) if isinstance(log_text, str) else ""
    if not text.strip():
        return False, "empty log"
    faults = []
    status = list(dict.fromkeys(STATUS.findall(text)))
    if not status:
        faults.append("no '| Status |' row")
    elif status != ["PASS"]:
        faults.append(f"status {' / '.join(status) or '(blank)'}")
    outcome = list(dict.fromkeys(OUTCOME.findall(text)))
    if not outcome:
        faults.append("no 'Comparison mode:' line")
    elif outcome != [MATCH]:
        faults.append("comparison " + " / ".join(repr(o) for o in outcome))
    if not faults and MISMATCH in text:
        faults.append(f"the summary says PASS but the log says {MISMATCH!r}")
    if faults:
        return False, "; ".join(faults)
    return True, "netlists match"


def run_deck(gds: Path, cdl: Path, run_dir: Path, topcell: str,
             timeout: float = TIMEOUT_S) -> tuple:
    """Run the deck once on one layout and netlist; (ok, reason).

    Empties run_dir first, so that nothing of an earlier run is read as this one's.
    """
    script = deck()
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [sys.executable, str(script), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(cdl).resolve()}", f"--run_dir={run_dir.resolve()}",
           f"--topcell={topcell}"]
    # Start a process group of its own, so that a time-out ends the klayout child too.
    try:
        proc = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, text=True, errors="replace",
                                start_new_session=True)
    except OSError as e:
        return False, f"the deck did not start: {e}"
    try:
        out, _ = proc.communicate(timeout=timeout)
        timed_out = False
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        out, _ = proc.communicate()
        timed_out = True
    (run_dir / "run.txt").write_text(out or "")
    if timed_out:
        return False, f"the deck timed out after {timeout:g} s"
    ok, why = verdict(out)
    if proc.returncode < 0:
        return False, f"the deck was killed by signal {-proc.returncode}; {why}"
    if proc.returncode != 0:
        return False, f"the deck exit code is {proc.returncode}; {why}"
    return ok, why


def check_case(name: str, build: Path, timeout: float = TIMEOUT_S) -> tuple:
    """(ok, reason) for one drawn case in a build folder."""
    build = Path(build)
    gds = build / "gds" / f"{name}.gds"
    cdl = build / "cdl" / f"{name}.cdl"
    missing = [str(p) for p in (gds, cdl) if not p.is_file()]
    if missing:
        return False, f"missing {', '.join(missing)}"
    run_dir = build / "klvs" / name
    ok, why = run_deck(gds, cdl, run_dir, name, timeout)
    if not ok:
        why += f" (log: {run_dir / 'run.txt'})"
    return ok, why


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="henlay.check.klvs", description=__doc__.splitlines()[0])
    parser.add_argument("sweep", nargs="*", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--pending", type=Path, default=sweep.PENDING)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs {args.jobs}: must be at least 1")

    try:
        deck()
        _, cases, faults = sweep.load_checked(args.sweep, args.pending)
    except (RuntimeError, ValueError) as error:
        print(f"klvs: {error}", file=sys.stderr)
        return 1
    drawn = [case for case in cases if case.drawn]
    print(f"klvs: {len(drawn)} drawn cases; {len(cases) - len(drawn)} refused cases have no "
          f"layout", flush=True)

    tally = sweep.Tally("klvs")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = pool.map(lambda case: check_case(case.name, args.build), drawn)
        for case, (ok, why) in zip(drawn, results):
            print(tally.judge(case, ok, why), flush=True)
    for fault in faults:
        print(f"FAIL {fault}")
    print(tally.summary())
    return 0 if drawn and not tally.faults and not faults else 1


if __name__ == "__main__":
    sys.exit(main())
