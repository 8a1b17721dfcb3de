"""ngspice batch runs for the command benches, and the figures that their decks print."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("spice/kc_refbuf.spice", "spice/kc_charger.spice", "spice/kinchg.spice")
MODEL_PINS = 10
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


class TableError(ValueError):
    pass


def environment():
    """The corner that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
            "dir": os.environ["SIGNOFF_DIR"], "corner": os.environ.get("SIGNOFF_CORNER", "?")}


def run(deck, name):
    """Runs one deck in the working folder and returns its output; any error raises."""
    Path(name + ".sp").write_text(deck)
    with open(name + ".log", "w") as log:
        code = subprocess.run(["ngspice", "-b", name + ".sp"], stdout=log, stderr=subprocess.STDOUT).returncode
    text = Path(name + ".log").read_text()
    if code != 0:
        raise SimulationError(f"ngspice exited {code} on {name}.sp")
    check_log(text, name)
    return text


def check_log(text, name):
    """Raises on an error, a failed measurement, a transient operating point or a lost time step in a log."""
    if re.search(r"^\s*error", text, re.MULTILINE | re.IGNORECASE):
        raise SimulationError(f"{name}.sp reports an error")
    # ngspice's notes that one way to the operating point failed before the next succeeded are not failures;
    # a fall-back to a transient operating point is refused below
    steps = re.compile(r"^Warning: (dynamic gmin|true gmin|source) stepping failed\s*$", re.MULTILINE | re.IGNORECASE)
    if re.search(r"meas\w*\s.*fail|failed", steps.sub("", text), re.IGNORECASE):
        raise SimulationError(f"a measurement failed in {name}.sp")
    if "transient operating point" in text.lower() or "Transient op" in text:
        raise SimulationError(f"the operating point of {name}.sp fell back to a transient one")
    if re.search(r"timestep too small|singular matrix", text, re.IGNORECASE):
        raise SimulationError(f"{name}.sp lost its time step or has a floating node")


def figures(text, names):
    """The last value printed as 'name = number' for each of names; a missing or unreadable one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{match.group(1)} reads '{match.group(2)}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no figure {', '.join(missing)} in the output")
    return found


def parse_table(text):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames, keyed by its header in order.
    Every line must hold one finite number a column, and the first column must rise."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise TableError("empty")
    names = lines[0].split()
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(f"line {number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"line {number}: unreadable number") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"line {number}: value not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise TableError("fewer than two points")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise TableError(f"{names[0]} does not rise")
    return dict(zip(names, columns))


def bench_parts(bench):
    """A transistor bench split into its circuit (after drive.inc) and its .control section."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".include drive.inc")) + 1
    control = next(i for i, line in enumerate(lines) if line.startswith(".control"))
    return lines[start:control], lines[control:]


def transistor_top(env, title):
    """Title, corner and every cell of kinchg as signoff gives them."""
    top = [f"* {title} at {env['corner']}", f".include {env['header']}", f".param vdd={env['vdd']}",
           f".include {env['netlist']}"]
    top += [f".include {ROOT / level}" for level in LEVELS]
    top += [f".include {ROOT / 'benches/drive.inc'}"]
    return top


def model_top(env, title, parameters, supply=True):
    """Title, corner and the behavioural model with the given parameters, as model card kcm. Without supply,
    the pin drives leave out VIN's source so that a deck can bring its own."""
    card = " ".join(f"{name}={value:.9g}" for name, value in sorted(parameters.items()))
    top = [f"* {title} at {env['corner']}", f".include {env['header']}", f".param vdd={env['vdd']}",
           f".model kcm kinchg {card}"]
    if supply:
        return top + [f".include {ROOT / 'benches/drive.inc'}"]
    drive = (ROOT / "benches/drive.inc").read_text().splitlines()
    kept = [line for line in drive if not line.lower().startswith(("vvin ", ".param vsag"))]
    if len(kept) != len(drive) - 2:
        raise SimulationError("drive.inc has no single VIN source and sag level to leave out")
    return top + kept


def as_model(circuit):
    """The circuit with its kinchg instance replaced by the model, which has the macro's pins in its order, and
    without initial conditions on the instance's inner nets."""
    swapped = []
    for line in circuit:
        # initial conditions on the macro's inner nets belong to the transistors; the model has none of them
        if line.lower().startswith(".ic ") and "xdut." in line.lower():
            continue
        if line.lower().startswith("xdut ") and line.split()[-1] == "kinchg":
            words = line.split()
            nodes = words[1:-1]
            if len(nodes) != MODEL_PINS:
                raise SimulationError(f"the kinchg instance has {len(nodes)} nodes, the model {MODEL_PINS}")
            line = " ".join(["n" + words[0][1:]] + nodes + ["kcm"])
        swapped.append(line)
    if swapped == circuit:
        raise SimulationError("no kinchg instance xdut in the bench")
    return swapped


def fail(message):
    print(f"error: {message}")
    sys.exit(1)
