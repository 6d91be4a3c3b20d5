"""Each leaf schematic's netlist against the reference in tests/cases/netlists.

The references were written by `make reference-netlists` from the schematics as they stood before they were
redrawn with wires, and a design change writes its own cell's reference again (`make reference-netlists
CELLS=comp` after the comparator's swap gates were resized, and for restore, outbuf, cal_mux and mux_channel
when the duty trim and the comparator's input selector came in, and for cal_mux and the new duty_sense when each pin's
mean came to be compared with the mean of an inverting stage that the pin drives, for the new thr_dac, and for
trim_load, trim_driver and outbuf when bits 4 to 7 of the phase trim came behind local drivers, sized from the carries).
A redraw keeps every device, its model and sizes, and its connections. An internal net may take
a new name only where no bench, upper level or script reaches it by name.
"""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REFERENCES = ROOT / "tests" / "cases" / "netlists"
BUILT = ROOT / "build" / "xschem"
REACHING = [*(ROOT / "benches").glob("*.sp"), *(ROOT / "spice").glob("*.spice"), *(ROOT / "quadrant").glob("*.py")]


def read_netlist(text):
    """Subcircuits of an xschem netlist: name -> (ports, {device: (kind, nets, rest)})."""
    circuits, current, lines = {}, None, []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    for line in lines:
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"unexpected .subckt: {line}")
            current = words[1]
            circuits[current] = ([w for w in words[2:] if "=" not in w], {})
        elif head == ".ends":
            if current is None:
                raise ValueError(".ends outside a subcircuit")
            current = None
        elif current is None:
            raise ValueError(f"line outside a subcircuit: {line}")
        else:
            devices = circuits[current][1]
            if words[0] in devices:
                raise ValueError(f"{current}: device {words[0]} twice")
            devices[words[0]] = parse_device(words)
    if current is not None:
        raise ValueError(f"{current}: no .ends")
    if not circuits:
        raise ValueError("no subcircuit")
    return circuits


def parse_device(words):
    kind = words[0][0].upper()
    if kind == "N":
        count = 4
    elif kind in "RC":
        count = 2
    elif kind == "X":
        positional = [w for w in words[1:] if "=" not in w and not w.startswith("{")]
        count = len(positional) - 1
    else:
        raise ValueError(f"unknown device {words[0]}")
    if len(words) < count + 2:
        raise ValueError(f"device {words[0]} has too few nodes")
    rest = " ".join(words[1 + count:])
    return kind, words[1:1 + count], re.sub(r"\s+", "", rest)


def compare(old, new, fixed=frozenset()):
    """Differences between two parsed netlists; internal nets may be renamed unless named in fixed."""
    problems = []
    if set(old) != set(new):
        return [f"subcircuits {sorted(old)} became {sorted(new)}"]
    for name in sorted(old):
        (old_ports, old_devices), (new_ports, new_devices) = old[name], new[name]
        if old_ports != new_ports:
            problems.append(f"{name}: ports {old_ports} became {new_ports}")
            continue
        if set(old_devices) != set(new_devices):
            lost, added = set(old_devices) - set(new_devices), set(new_devices) - set(old_devices)
            problems.append(f"{name}: devices lost {sorted(lost)}, added {sorted(added)}")
            continue
        forward = {port: port for port in old_ports}
        backward = dict(forward)
        for device in sorted(old_devices):
            old_kind, old_nets, old_rest = old_devices[device]
            new_kind, new_nets, new_rest = new_devices[device]
            if old_rest != new_rest:
                problems.append(f"{name}.{device}: '{old_rest}' became '{new_rest}'")
            for pin, (a, b) in enumerate(zip(old_nets, new_nets)):
                if forward.setdefault(a, b) != b or backward.setdefault(b, a) != a:
                    problems.append(f"{name}.{device} pin {pin}: {a} is now {b}, which breaks the net")
        for a, b in forward.items():
            if a != b and a in fixed:
                problems.append(f"{name}: net {a} is reached by name and became {b}")
    return problems


def reached_names():
    names = set()
    for path in REACHING:
        names.update(re.findall(r"\.([A-Za-z_]\w*)", path.read_text()))
    return frozenset(names)


# KNOWN ANSWERS

SMALL = """** sch_path: cell.sch
.subckt cell in out vdd vss
N1 out in vss vss nmos_lvt nfin=4
N2 out in vdd vdd pmos_lvt nfin=4
R1 in mid {1k*rscale}
C1 mid vss {cwire}
.ends
"""


def test_renamed_internal_net_is_the_same_circuit():
    assert compare(read_netlist(SMALL), read_netlist(SMALL.replace("mid", "net1"))) == []


def test_reached_net_keeps_its_name():
    problems = compare(read_netlist(SMALL), read_netlist(SMALL.replace("mid", "net1")), fixed={"mid"})
    assert any("reached by name" in p for p in problems)


def test_swapped_pins_are_caught():
    swapped = SMALL.replace("N1 out in vss", "N1 in out vss")
    assert compare(read_netlist(SMALL), read_netlist(swapped))


def test_merged_nets_are_caught():
    merged = SMALL.replace("C1 mid vss", "C1 in vss")
    assert compare(read_netlist(SMALL), read_netlist(merged))
    assert compare(read_netlist(merged), read_netlist(SMALL))


def test_changed_size_and_lost_device_are_caught():
    assert compare(read_netlist(SMALL), read_netlist(SMALL.replace("pmos_lvt nfin=4", "pmos_lvt nfin=8")))
    assert compare(read_netlist(SMALL), read_netlist(SMALL.replace("C1 mid vss {cwire}\n", "")))
    assert compare(read_netlist(SMALL), read_netlist(SMALL.replace("in out vdd vss", "out in vdd vss")))


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        read_netlist(SMALL.replace(".ends\n", ""))
    with pytest.raises(ValueError):
        read_netlist("N1 a b c d nmos_lvt nfin=1\n")
    with pytest.raises(ValueError):
        read_netlist("")


# EVERY LEAF CELL

@pytest.mark.parametrize("reference", sorted(REFERENCES.glob("*.spice")), ids=lambda path: path.stem)
def test_netlist_unchanged(reference):
    built = BUILT / reference.name
    assert built.exists(), f"{built} is missing: run make netlist"
    problems = compare(read_netlist(reference.read_text()), read_netlist(built.read_text()), reached_names())
    assert problems == [], "\n".join(problems)


def test_every_schematic_has_a_reference():
    cells = {path.stem for path in (ROOT / "xschem").glob("*.sch")}
    assert cells == {path.stem for path in REFERENCES.glob("*.spice")}
