"""Draw one cell from the command line."""

from __future__ import annotations

import argparse
import dataclasses
import re
import sys
import tomllib
from pathlib import Path

from henlay import build, sweep
from henlay import cell as cells
from henlay.check import klvs, placement
from henlay.devices.netlist import NAME

# A value that is not TOML is taken as a string only when it is one bare word.
BARE = re.compile(r"^[A-Za-z0-9_.+-]+$")
COMMANDS = {"draw": "draw one cell, write its views and check it (kit LVS, placement)"}


class Usage(ValueError):
    """A command line that can't be drawn: exit code 2."""


def text_of(value) -> str:
    """A value as you type it on the command line."""
    if isinstance(value, bool):
        return "true" if value else "false"
    return str(value)


def usage() -> str:
    lines = ["usage: python -m henlay COMMAND ...", "", "commands:"]
    lines += [f"  {name:8} {about}" for name, about in COMMANDS.items()]
    lines += ["", "cells and their defaults (python -m henlay draw CELL KEY=VALUE ...):"]
    for name, kind in sorted(cells.cells().items()):
        fields = " ".join(f"{field.name}={text_of(field.default)}"
                          for field in dataclasses.fields(kind.Params))
        lines.append(f"  {name:20} {fields}")
    lines += ["", "The sweep of every case is `make` (python -m henlay.build)."]
    return "\n".join(lines)


def value_of(key: str, text: str):
    """A TOML value, or a bare word as a string; anything else is refused."""
    try:
        table = tomllib.loads(f"value = {text}")
    except tomllib.TOMLDecodeError as error:
        if BARE.match(text):
            return text
        raise Usage(f"{key}={text}: not a TOML value or a bare word ({error})") from None
    if list(table) != ["value"]:
        raise Usage(f"{key}={text!r}: holds more than one value")
    return table["value"]


def parse(pairs: list) -> dict:
    """KEY=VALUE arguments as a table; a repeated key is refused."""
    values = {}
    for pair in pairs:
        key, equals, text = pair.partition("=")
        if not equals or not key or not text:
            raise Usage(f"{pair!r}: a parameter is KEY=VALUE")
        if key in values:
            raise Usage(f"{key} is given twice")
        values[key] = value_of(key, text)
    return values


def word(key: str, value) -> str:
    if isinstance(value, bool):
        return key if value else f"no{key}"
    if isinstance(value, str):
        return value
    if isinstance(value, (int, float)):
        return f"{key}{value:g}"
    if isinstance(value, list):
        return key + "_".join(map(text_of, value))
    return f"{key}{value}"


def default_name(cell: str, values: dict) -> str:
    """The cell name and one short word a parameter, e.g. pair_centroid_nmos_w2_l0p5."""
    words = [word(key, value) for key, value in values.items()]
    text = "_".join([cell] + words).replace(".", "p").replace("-", "m")
    return re.sub(r"[^A-Za-z0-9_]", "", text)


def case_of(cell: str, pairs: list, name: str = None) -> sweep.Case:
    """The case to draw; a bad cell, parameter or name raises ValueError."""
    kind = cells.get(cell)
    values = parse(pairs)
    kind.from_dict(dict(values))
    name = name or default_name(cell, values)
    if not NAME.match(name):
        raise Usage(f"--name {name!r}: a cell name is a letter or _, then letters, digits "
                    f"and _")
    return sweep.Case(name, cell, values, source="python -m henlay draw")


def draw(case: sweep.Case, out: Path) -> int:
    """Write and check one case; 0 when every step passes, 1 when one fails."""
    name = case.name
    shown = ", ".join(f"{key} = {text_of(value)}" for key, value in case.params.items())
    print(f"draw {name}: {case.cell} ({shown or 'defaults'})", flush=True)

    # Write the views, the kit's PCells first
    for view in build.VIEWS:
        try:
            if view == "gds":
                build.export([case], out)
            build.build_case(case, out, (view,))
        except (OSError, ValueError, RuntimeError) as error:
            print(f"{view:9} FAIL {error}")
            print(f"draw {name}: FAIL ({view})")
            return 1
        print(f"{view:9} {build.view_path(out, name, view)}", flush=True)

    # Run the kit's LVS
    try:
        lvs_ok, lvs_why = klvs.check_case(name, out)
    except (OSError, RuntimeError) as error:
        lvs_ok, lvs_why = False, str(error)
    log = f" (log: {out / 'klvs' / name / 'run.txt'})" if lvs_ok else ""
    print(f"klvs      {'PASS' if lvs_ok else 'FAIL'} {lvs_why}{log}", flush=True)

    # Run the placement checker
    report = placement.check_case(case, out)
    for note in report.notes:
        print(f"placement NOTE {note}", flush=True)
    for group, centres in report.centroids.items():
        places = ", ".join(f"{member} at {placement.um(x)}, {placement.um(y)} um"
                           for member, (x, y) in centres.items())
        print(f"placement centroids of {group}: {places}", flush=True)
    print(f"placement {'PASS' if report.ok else 'FAIL ' + report.why}", flush=True)

    failed = [step for step, ok in (("klvs", lvs_ok), ("placement", report.ok)) if not ok]
    print(f"draw {name}: " + (f"FAIL ({', '.join(failed)})" if failed else "PASS"))
    return 1 if failed else 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] in (["-h"], ["--help"]):
        print(usage())
        return 0
    if not argv or argv[0] not in COMMANDS:
        told = f"python -m henlay: unknown command {argv[0]!r}\n" if argv else ""
        print(told + usage(), file=sys.stderr)
        return 2

    parser = argparse.ArgumentParser(prog="python -m henlay draw",
                                     description=COMMANDS["draw"], epilog=usage(),
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cell")
    parser.add_argument("params", nargs="*", metavar="KEY=VALUE")
    parser.add_argument("--out", type=Path, default=Path("build", "draw"))
    parser.add_argument("--name", help="the case name; default: the cell and its parameters")
    args = parser.parse_intermixed_args(argv[1:])
    try:
        case = case_of(args.cell, args.params, args.name)
    except (ValueError, TypeError) as error:
        print(f"python -m henlay draw: {error}", file=sys.stderr)
        return 2
    return draw(case, args.out)
