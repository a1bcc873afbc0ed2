import re
import subprocess
from pathlib import Path


class DeckError(Exception):
    pass


def deck_text(path, environment, params, lines=()):
    """A testbench with the sign-off header and netlist, its includes absolute, its .param lines set and
    any extra netlist lines (such as a strap tie) added."""
    path = Path(path)
    text = path.read_text().splitlines()
    deck = [text[0], f".include {environment['SIGNOFF_HEADER']}", f".include {environment['SIGNOFF_NETLIST']}"]
    deck += list(lines)
    body = text[1:]
    declared = set()
    for line in body:
        found = re.match(r"(?i)\.param\s+(\w+)\s*=", line)
        if found:
            declared.add(found.group(1).lower())
    deck += [f".param {name}={value}" for name, value in params.items() if name not in declared]
    for line in body:
        include = re.match(r"(?i)\.include\s+(\S+)", line)
        param = re.match(r"(?i)\.param\s+(\w+)\s*=", line)
        if include:
            line = f".include {(path.parent / include.group(1)).resolve()}"
        elif param and param.group(1).lower() in params:
            line = f".param {param.group(1)}={params[param.group(1).lower()]}"
        deck.append(line)
    return "\n".join(deck) + "\n"


def simulate(folder, name, text, raw=None):
    """Runs one deck in the run folder; returns ngspice's output, or raises on any error it reports."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    if raw:
        (folder / raw).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    # ngspice writes some errors, such as an unknown vector, to stderr only
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"(?i)\s*error", line)]
    if done.returncode != 0 or errors:
        raise DeckError(f"{name}: ngspice exited with {done.returncode}; {' '.join(errors[:2])}")
    if raw and not (folder / raw).is_file():
        raise DeckError(f"{name}: ngspice wrote no {raw}")
    return done.stdout
