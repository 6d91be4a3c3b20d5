import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

# CORNERS
CORNERS = {
    "tt": {"process": "tt", "vdd": 0.70, "temp": 25, "rscale": 1.0, "cscale": 1.0, "cwire": 1.5e-16},
    "ss": {"process": "ss", "vdd": 0.665, "temp": 125, "rscale": 1.2, "cscale": 1.2, "cwire": 1.5e-16},
    "ff": {"process": "ff", "vdd": 0.735, "temp": -40, "rscale": 0.8, "cscale": 0.8, "cwire": 1.5e-16},
}

# CROSSINGS
# Run once outside CI, never by signoff: each pairs one end of a range with the other end of another.
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": -40, "rscale": 1.2, "cscale": 1.2, "cwire": 1.5e-16},
    "ff_hot_low": {"process": "ff", "vdd": 0.665, "temp": 125, "rscale": 0.8, "cscale": 0.8, "cwire": 1.5e-16},
    "ss_fast_passives": {"process": "ss", "vdd": 0.665, "temp": 125, "rscale": 0.8, "cscale": 0.8, "cwire": 1.5e-16},
    "ff_slow_passives": {"process": "ff", "vdd": 0.735, "temp": -40, "rscale": 1.2, "cscale": 1.2, "cwire": 1.5e-16},
    "ss_hot_high": {"process": "ss", "vdd": 0.735, "temp": 125, "rscale": 1.2, "cscale": 1.2, "cwire": 1.5e-16},
}
CORNERS |= CROSSINGS

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                   r"no such command|Unable to open input file|Too (few|many) parameters for subcircuit|unknown subckt", re.M)


class SimulationError(RuntimeError):
    pass


def header(corner, **changes):
    """Models, temperature and the corner's parameters, as signoff writes them."""
    values = CORNERS[corner] | changes
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{values['process'].upper()}.pm",
             f".temp {values['temp']}", f".param vdd={values['vdd']}"]
    lines += [f".param {name}={values[name]}" for name in ("rscale", "cscale", "cwire")]
    return "\n".join(lines) + "\n"


def leaf_netlist():
    """Every leaf cell that make netlist wrote, as one file's text."""
    files = sorted((BUILD / "xschem").glob("*.spice"))
    if not files:
        raise SimulationError("no leaf netlists in build/xschem: run make netlist")
    seen, parts = set(), []
    for path in files:
        for block in re.split(r"(?im)^(?=\.subckt\s)", path.read_text()):
            match = re.match(r"(?i)\.subckt\s+(\S+)", block)
            if not match:
                continue
            name = match[1].lower()
            body = re.split(r"(?im)^\.ends\b.*$", block)[0]
            if name not in seen:
                seen.add(name)
                parts.append(body.rstrip() + "\n.ends\n")
    return "".join(parts)


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (Path(folder) / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def prepare(folder, corner="tt", header_file=None, netlist_file=None, **changes):
    """A run folder with header.spice, cells.spice and .spiceinit. signoff's files are used where given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(header_file).read_text() if header_file else header(corner)
    text += "".join(f".param {name}={value}\n" for name, value in changes.items())
    (folder / "header.spice").write_text(text)
    (folder / "cells.spice").write_text(Path(netlist_file).read_text() if netlist_file else leaf_netlist())
    spiceinit(folder)
    return folder


def run(deck, folder, params=None):
    """Run a bench deck in a prepared folder. $ROOT in the deck is the project's root. Returns the log's text.
    The run has no time limit of its own: signoff's limit on each bench is the only one, since a wall-clock limit
    here would follow the machine's load."""
    folder = Path(folder)
    text = Path(deck).read_text().replace("$ROOT", str(ROOT))
    lines = text.rstrip().split("\n")
    if lines[-1].strip().lower() == ".end":
        lines = lines[:-1]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()] + [".end"]
    name = Path(deck).stem
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise SimulationError(f"{name}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {folder / name}.log")
    return log


def values(log):
    """The lines 'name = number' that the deck printed. A failed measure is absent."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log):
        found[match[1].lower()] = float(match[2])
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s+(?:at|targ|from)=", log):
        found[match[1].lower()] = float(match[2])
    return found


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m quadrant.spice", description="Run one bench deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--cwire", type=float)
    args = parser.parse_args(argv)
    folder = prepare(BUILD / "runs" / Path(args.deck).stem / args.corner, args.corner, **({"cwire": args.cwire} if args.cwire else {}))
    try:
        log = run(args.deck, folder)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values(log).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
