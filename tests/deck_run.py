"""Runs a bench deck written by a test in ngspice and collects its name = number figures."""

import re
import subprocess


def run_deck(path):
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=path.parent)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def stand_in_deck(deck, path, root, header, skip=(), drop=None, replace=None):
    """Writes deck to path with header (parameters and stand-in subcircuits) after its title, without its
    includes that start with one of skip, $ROOT made root, lines that start with drop removed and replace
    applied to the rest; runs it and returns run_deck's result."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    body = [line.replace("$ROOT", root) for line in lines[1:]
            if not line.lower().startswith(tuple(".include $root/" + name for name in skip))]
    if drop:
        body = [line for line in body if not line.startswith(drop)]
    if replace:
        body = [line.replace(*replace) for line in body]
    path.write_text("\n".join([lines[0], header, *body]) + "\n")
    return run_deck(path)
