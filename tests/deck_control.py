"""Run a bench's own .control block (from its .save line on) after a stand-in deck with known
signals, in ngspice, and read the figures it prints as "name = number"."""
import os
import re
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def control_block(bench):
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as f:
        text = f.read()
    return text[text.index(".save "):]


def run(bench, case, tmp_path):
    with open(os.path.join(CASES, case)) as f:
        deck = f.read()
    path = tmp_path / "run.sp"
    path.write_text(deck + control_block(bench))
    out = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    figures = {}
    for line in (out.stdout + out.stderr).splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return figures
