"""Harmonic distortion of the thd bench's record."""

import math
import os
import sys
from pathlib import Path

RECORD = "thd_record.txt"
FREQUENCY = 10e3
HARMONICS = range(2, 10)
# wrdata writes time to nine digits, so a step read back may differ from the mean by a
# few parts in a million, and the span by a few parts in a billion.
SPACING = 1e-3
WHOLE = 1e-6
# A harmonic that cancels exactly is shown at this level rather than at -inf.
FLOOR_DB = -300


class RecordError(Exception):
    """A record that is missing, garbled or not coherent."""


def read(path):
    """The header {cycles, points} and the samples (times, values) of a record file."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record; the deck wrote none")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path}, line 1: the record is empty")

    # Header
    fields = lines[0].split()
    try:
        if len(fields) != 4 or fields[0] != "cycles" or fields[2] != "points":
            raise ValueError
        header = {"cycles": float(fields[1]), "points": float(fields[3])}
    except ValueError:
        raise RecordError(f"{path}, line 1: expected 'cycles N points M', "
                          f"found {lines[0]!r}") from None

    # Samples
    times, values = [], []
    for number, line in enumerate(lines[1:], start=2):
        try:
            time, value = (float(field) for field in line.split())
        except ValueError:
            raise RecordError(f"{path}, line {number}: expected time and v(out), "
                              f"found {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise RecordError(f"{path}, line {number}: not a finite number: {line!r}")
        times.append(time)
        values.append(value)
    if not values:
        raise RecordError(f"{path}, line 2: a header but no samples")
    return header, times, values


def check(header, times, frequency=FREQUENCY):
    """The record's whole number of cycles; RecordError if it is not coherent."""
    points = len(times)
    cycles = header["cycles"]

    # Count
    if points != header["points"]:
        raise RecordError(f"the header gives {header['points']:g} points, "
                          f"the record holds {points}")
    if points < 2 or points & (points - 1):
        raise RecordError(f"{points} points is not a power of 2")
    if cycles < 1 or cycles != round(cycles):
        raise RecordError(f"the header gives {cycles:g} cycles, not a whole number")

    # Spacing
    step = (times[-1] - times[0])/(points - 1)
    if step <= 0:
        raise RecordError("the record's time does not advance")
    worst = max(abs(later - earlier - step) for earlier, later in zip(times, times[1:]))
    if worst > SPACING*step:
        raise RecordError(f"uneven spacing: a step is {worst:.3g} s off the mean of "
                          f"{step:.6g} s")

    # Span
    spanned = points*step*frequency
    if abs(spanned - cycles) > WHOLE*cycles:
        raise RecordError(f"the record spans {spanned:.9g} cycles of {frequency:g} Hz, "
                          f"not the header's {cycles:g}")

    # Nyquist
    if max(HARMONICS)*cycles >= points/2:
        raise RecordError(f"{points} points hold harmonics below {points/(2*cycles):g}, "
                          f"not harmonic {max(HARMONICS)}")
    return int(cycles)


def harmonics(values, cycles, orders=range(1, 10)):
    """Amplitude of each harmonic order by a single-bin DFT of a coherent record."""
    points = len(values)
    found = {}
    for order in orders:
        bin_index = order*cycles
        real = imaginary = 0.0
        for n, value in enumerate(values):
            # Reduce the phase in integers, where the bin is whole and the reduction exact
            phase = 2*math.pi*((bin_index*n) % points)/points
            real += value*math.cos(phase)
            imaginary -= value*math.sin(phase)
        found[order] = 2*math.hypot(real, imaginary)/points
    return found


def decibels(ratio):
    return 20*math.log10(ratio) if ratio > 0 else FLOOR_DB


def figures(amplitudes):
    """thd_db and each hdN_dbc, against the fundamental."""
    fundamental = amplitudes[1]
    if fundamental <= 0:
        raise RecordError("the record holds no fundamental")
    power = sum(amplitudes[order]**2 for order in HARMONICS)
    found = {"thd_db": decibels(math.sqrt(power)/fundamental)}
    for order in HARMONICS:
        found[f"hd{order}_dbc"] = decibels(amplitudes[order]/fundamental)
    return found


def main(folder=None):
    """Print the figures of the record in folder (default $SIGNOFF_DIR) as name = value;
    exit 1 with a message on a record that is missing, garbled or not coherent."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("fft: SIGNOFF_DIR is not set")
    path = Path(folder)/RECORD

    # Read the record; its errors name the file and line
    try:
        header, times, values = read(path)
    except RecordError as error:
        sys.exit(f"fft: {error}")
    print(f"fft: read {len(values)} samples from {path}")

    # Check it is coherent, then take the harmonics
    try:
        cycles = check(header, times)
        found = figures(harmonics(values, cycles))
    except RecordError as error:
        sys.exit(f"fft: {path}: {error}")
    print(f"fft: coherent at {FREQUENCY:g} Hz: cycles {cycles}, points {len(values)}")
    for name, value in found.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
