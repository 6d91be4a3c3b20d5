import argparse
import csv
from pathlib import Path

import numpy as np

from quadrant import measure, spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "devices_dc.sp"
OUTPUT = ROOT / "build" / "tables"
FLAVOURS = ("rvt", "lvt", "slvt")
POLARITIES = ("n", "p")
STACKS = (1, 2)
COLUMNS = ("vgs", "id", "gm_id", "gds_id", "cgg", "cdd")
NFIN = 10  # fins per bench device, to dilute the perimeter terms
VDS = 0.2
DVDS = 0.01


class TableError(ValueError):
    pass


def tags():
    return [f"{polarity}{flavour}{stack}" for polarity in POLARITIES for flavour in FLAVOURS for stack in STACKS]


def bench_vectors(tag):
    stack = int(tag[-1])
    names = [f"i(vd{tag})", f"@n{tag}a[cgg]", f"@n{tag}a[cdd]"]
    return names + ([f"@n{tag}b[cgg]"] if stack == 2 else [])


def derive(vgs, current, current_shifted, cgg, cdd, dvds=DVDS, nfin=NFIN):
    """Per-fin table from one device's sweep. Currents are magnitudes, caps in farads."""
    vgs, current, current_shifted, cgg, cdd = (np.asarray(a, dtype=float) for a in (vgs, current, current_shifted, cgg, cdd))
    if vgs.ndim != 1 or vgs.size < 5:
        raise TableError("gate sweep needs at least 5 points")
    if not all(a.shape == vgs.shape for a in (current, current_shifted, cgg, cdd)):
        raise TableError("sweep vectors differ in length")
    if not all(np.all(np.isfinite(a)) for a in (vgs, current, current_shifted, cgg, cdd)):
        raise TableError("sweep contains NaN or inf")
    if not np.all(np.diff(vgs) > 0):
        raise TableError("gate sweep is not increasing")
    if np.any(current <= 0) or dvds <= 0:
        raise TableError("drain current must be positive (give magnitudes)")
    if not np.all(np.diff(current) > 0):
        raise TableError("drain current does not rise with gate voltage")

    gm = np.gradient(current, vgs)
    gds = (current_shifted - current) / dvds
    return {"vgs": vgs, "id": current / nfin, "gm_id": gm / current, "gds_id": gds / current,
            "cgg": cgg / nfin, "cdd": cdd / nfin}


def write_csv(path, table):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in zip(*(table[name] for name in COLUMNS)):
            writer.writerow([f"{value:.6e}" for value in row])


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}: run make tables")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]], dtype=float)
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 5 or data.shape[1] != len(COLUMNS):
        raise TableError(f"{path}: too few rows or wrong column count")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: NaN or inf in table")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def at_gm_id(table, gm_id, name):
    """A table column interpolated at a given gm/ID, on the falling (above-threshold) branch."""
    peak = int(np.argmax(table["gm_id"]))
    branch = slice(peak, None)
    ratio, values = table["gm_id"][branch][::-1], table[name][branch][::-1]
    if not ratio[0] <= gm_id <= ratio[-1]:
        raise TableError(f"gm/ID {gm_id} outside the table ({ratio[0]:.1f} to {ratio[-1]:.1f})")
    return float(np.interp(gm_id, ratio, values))


def run(corner="tt", folder=None, output=OUTPUT):
    folder = _folder(corner, folder)
    log = spice.run(DECK, folder, params={"vds": VDS, "dvds": DVDS, "nfin": NFIN})
    if spice.values(log).get("tables_done") != 1:
        raise TableError(f"device bench did not finish, see {folder}")
    names = [name for tag in tags() for name in bench_vectors(tag)]
    vgs_time, sweep = measure.read_wrdata(folder / "tables_vds.txt", names)
    _, shifted = measure.read_wrdata(folder / "tables_vdsb.txt", [f"i(vd{tag})" for tag in tags()])
    written = []
    for tag in tags():
        cgg = sweep[f"@n{tag}a[cgg]"] + (sweep[f"@n{tag}b[cgg]"] if tag.endswith("2") else 0)
        table = derive(vgs_time, np.abs(sweep[f"i(vd{tag})"]), np.abs(shifted[f"i(vd{tag})"]),
                       cgg, sweep[f"@n{tag}a[cdd]"])
        name = f"{'nmos' if tag[0] == 'n' else 'pmos'}_{tag[1:-1]}_{'stack2' if tag.endswith('2') else 'single'}_{corner}.csv"
        write_csv(Path(output) / name, table)
        written.append(name)
    return written


def _folder(corner, folder):
    """The run folder holds the corner header only, the device bench needs no cells."""
    folder = Path(folder or spice.BUILD / "tables" / "runs" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header(corner))
    spice.spiceinit(folder)
    return folder


def table_path(polarity, flavour, stack, corner="tt", output=OUTPUT):
    return Path(output) / f"{polarity}mos_{flavour}_{'stack2' if stack == 2 else 'single'}_{corner}.csv"


def main():
    parser = argparse.ArgumentParser(description="per-fin device tables")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    arguments = parser.parse_args()
    for corner in arguments.corners:
        for name in run(corner):
            print(f"build/tables/{name}")


if __name__ == "__main__":
    main()
