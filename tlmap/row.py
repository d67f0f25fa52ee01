"""flint12t row template, read through tclsh."""

import os
import pathlib
import subprocess

TEMPLATE = pathlib.Path(__file__).resolve().parent.parent / "template" / "flint12t.tcl"

# The system Python has no tkinter, so tclsh prints the dictionaries
DUMP = r"""
if {[catch {source $env(FLINT_TEMPLATE)} message]} { puts stderr $message; exit 1 }
foreach {key value} $flint12t::row { puts "row\t$key\t$value" }
foreach {key value} $flint12t::tracks { puts "tracks\t$key\t$value" }
puts "supplies\t-\t$flint12t::supplies"
"""


def _value(text):
    words = text.split()
    numbers = []
    for word in words:
        try:
            numbers.append(float(word) if "." in word else int(word))
        except ValueError:
            return text if len(words) == 1 else words
    return numbers[0] if len(numbers) == 1 else numbers


def load(path=TEMPLATE):
    """Return the row invariants, the routing tracks and the supply ports."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no row template at {path}")
    environment = dict(os.environ, FLINT_TEMPLATE=str(path))
    result = subprocess.run(["tclsh"], input=DUMP, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise ValueError(f"tclsh could not read {path}: {result.stderr.strip()}")
    row, tracks, supplies = {}, {}, []
    for line in result.stdout.splitlines():
        group, key, value = line.split("\t")
        if group == "row":
            row[key] = _value(value)
        elif group == "tracks":
            tracks[key] = _value(value)
        else:
            supplies = value.split()
    if not row or not tracks:
        raise ValueError(f"{path} defines no row or no tracks")
    return row, tracks, supplies
