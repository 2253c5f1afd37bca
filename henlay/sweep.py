"""Sweep files, listed misses and the pending list."""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CASES = Path("tests", "cases")
PENDING = Path("signoff", "pending")
# NAME:CHECK:ITEM; an item may name a part of a row, as signoff's ROW/schematic does.
KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./-]+)+$")
CASE_KEYS = {"name", "cell", "params", "error", "miss"}


@dataclass(frozen=True)
class Case:
    name: str
    cell: str
    params: dict
    error: str = None          # a part of the refusal the cell must give
    miss: tuple = ()           # rows of signoff/pending that this case fails on
    source: str = ""

    @property
    def drawn(self) -> bool:
        return self.error is None


def sweep_files(root: Path = Path(".")) -> list:
    return sorted((Path(root) / CASES).glob("*.toml"))


def load(path: Path) -> list:
    """Cases of a sweep file, each checked for its keys; a garbled file fails."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: cannot read the sweep: {error}") from None
    entries = data.get("case")
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{path}: no [[case]] entries")
    cases, names = [], set()
    for entry in entries:
        name = entry.get("name", "?")
        extra = set(entry) - CASE_KEYS
        if extra or not {"name", "cell", "params"} <= set(entry):
            raise ValueError(f"{path}: case {name}: keys must be name, cell, params and optional "
                             f"error and miss; got {sorted(entry)}")
        if not isinstance(entry["params"], dict):
            raise ValueError(f"{path}: case {name}: params must be a table")
        if name in names:
            raise ValueError(f"{path}: case name {name} is repeated")
        names.add(name)
        miss = entry.get("miss", ())
        miss = (miss,) if isinstance(miss, str) else miss
        if not isinstance(miss, (list, tuple)) or not all(
                isinstance(key, str) and KEY.match(key) for key in miss):
            raise ValueError(f"{path}: case {name}: miss must be a pending key or a list of "
                             f"them (NAME:CHECK or NAME:CHECK:ITEM), got {entry['miss']!r}")
        cases.append(Case(name, entry["cell"], dict(entry["params"]), entry.get("error"),
                          tuple(miss), str(path)))
    return cases


def load_all(paths: list) -> list:
    """Cases of several sweep files; a name used twice across them fails."""
    cases, seen = [], {}
    for path in paths:
        for case in load(path):
            if case.name in seen:
                raise ValueError(f"{path}: case name {case.name} is also in {seen[case.name]}")
            seen[case.name] = path
            cases.append(case)
    return cases


def load_checked(paths: list, pending: Path = PENDING) -> tuple:
    """(paths, cases, faults) of the named sweeps, or of every sweep when none is named;
    faults are miss keys that are not rows of the pending list. A missing or garbled
    sweep or pending list raises ValueError."""
    paths = list(paths) or sweep_files()
    if not paths:
        raise ValueError(f"no sweep file in {CASES}")
    cases = load_all(paths)
    return paths, cases, unlisted_misses(cases, pending_keys(pending))


def pending_keys(path: Path = PENDING) -> set:
    """The keys of signoff/pending; a missing list or a row without a reason fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the pending list {path}: {error}") from None
    keys = set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise ValueError(f"{path}:{number}: a row is a key and its reason, got {line!r}")
        keys.add(parts[0])
    return keys


def unlisted_misses(cases: list, keys: set) -> list:
    """Faults for every miss key of a case that is not a row of signoff/pending."""
    return [f"{case.name}: miss {key} is not a row of {PENDING}"
            for case in cases for key in case.miss if key not in keys]


@dataclass
class Tally:
    """Verdicts of one check over the cases, with listed misses judged as such."""
    check: str
    lines: list = field(default_factory=list)
    faults: list = field(default_factory=list)
    passed: int = 0
    missed: int = 0

    def listed(self, case: Case) -> list:
        return [key for key in case.miss if key.split(":")[:2] == ["henlay", self.check]]

    def judge(self, case: Case, ok: bool, why: str = "") -> str:
        """Record one verdict and return its line: PASS, FAIL, MISS (a listed case that
        fails) or FAIL for a listed case that passes, whose row must go."""
        keys = self.listed(case)
        if ok and not keys:
            line = f"PASS {case.name}"
            self.passed += 1
        elif ok:
            line = (f"FAIL {case.name}: passes {self.check}, but is listed as a miss "
                    f"({', '.join(keys)}); remove the row")
            self.faults.append(line)
        elif keys:
            line = f"MISS {case.name}: {why} (listed: {', '.join(keys)})"
            self.missed += 1
        else:
            line = f"FAIL {case.name}: {why}"
            self.faults.append(line)
        self.lines.append(line)
        return line

    def summary(self) -> str:
        return (f"{self.check}: {self.passed} passed, {len(self.faults)} failed, "
                f"{self.missed} listed misses")
