"""Runs a bench deck against a behavioural stand-in instead of the transistors."""
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def deck_with_standin(bench, parameters, standin="standin.spice"):
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    title, body = lines[0], lines[1:]
    includes = [line for line in body if line.startswith(".include spice/")]
    if not includes:
        raise ValueError(f"{bench}: no .include of spice/ to replace")
    body = [line for line in body if not line.startswith(".include spice/")]
    head = [title, f".include {CASES / standin}", ".param vdd=3.3", ".temp 27"]
    head += [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join(head + body) + "\n"


def run(bench, standin="standin.spice", **parameters):
    """Returns the figures that the deck printed and its whole output."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{bench}.sp"
        path.write_text(deck_with_standin(bench, parameters, standin))
        environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                                text=True, timeout=300, env=environment)
    output = result.stdout + result.stderr
    figures = {}
    for name, value in FIGURE.findall(output):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures, output
