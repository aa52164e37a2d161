"""gm/ID tables of the kit's hv MOSFETs: the ngspice sweep that writes them and the reader that sizing uses.

Every table holds one device at one corner. Each L is swept over VGS at a fixed W and VDS with the body on
the source; the operating point gives the currents, conductances and charges, and a .noise run at 1 Hz
gives the flicker and channel thermal noise referred to the gate.
"""

import argparse
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from goplas.benches.ota import NGSPICE_FATAL, write_spiceinit
from goplas.spice import ngspice_number

ROOT = Path(__file__).resolve().parents[1]
TABLES = Path(__file__).resolve().parent / "data" / "gmid"
LIMITS = ROOT / "signoff" / "lpf5.limits.toml"
WORK = ROOT / "build" / "gmid"
MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"

COLUMNS = ("l_um", "vgs_v", "vds_v", "id_per_w_a_per_um", "gm_id_per_v", "gm_gds", "ft_hz", "vdsat_v",
           "cgg_f_per_um", "svg_flicker_1hz_v2_um2_per_hz", "svg_thermal_v2_per_hz_times_gm")
CORNERS = ("tt", "slow_hot", "fast_cold")

# Bias of every point
WIDTH_UM = 10.0
FINGERS = 1
VDS_V = 1.0
VGS_FIRST_V = 0.1
VGS_STEP_V = 0.025
VGS_POINTS = 61
VGS_V = tuple(round(VGS_FIRST_V + k * VGS_STEP_V, 6) for k in range(VGS_POINTS))

JOBS = 4
RUN_TIMEOUT_S = 600
SAME = 1e-9


@dataclass(frozen=True)
class Device:
    name: str
    sign: int
    lengths_um: tuple

    def probe(self, quantity):
        return f"@n.xm.n{self.name}[{quantity}]"

    @property
    def noise_prefix(self):
        return f"onoise_n.xm.n{self.name}_"


DEVICES = {
    "sg13_hv_nmos": Device("sg13_hv_nmos", 1, (0.45, 0.6, 1.0, 2.0, 4.0, 8.0)),
    "sg13_hv_pmos": Device("sg13_hv_pmos", -1, (0.4, 0.6, 1.0, 2.0, 4.0, 8.0)),
}

# PSP's cgg is the intrinsic gate capacitance, so the overlaps (cgsol, cgdol, lp_cgbov) are added to it
OPERATING_POINT = ("ids", "gm", "gds", "vdss", "cgg", "cgsol", "cgdol", "lp_cgbov")


class GmidError(ValueError):
    """A sweep, a table or a lookup that can't give a figure; the message is one line."""


def table_path(device, corner, folder=TABLES):
    return Path(folder) / f"{device}_{corner}.csv"


def device_named(name):
    if name not in DEVICES:
        raise GmidError(f"device {name!r}, expected one of {', '.join(DEVICES)}")
    return DEVICES[name]


def corner_named(name):
    if name not in CORNERS:
        raise GmidError(f"corner {name!r}, expected one of {', '.join(CORNERS)}")
    return name


# Sweep decks

@dataclass(frozen=True)
class Job:
    device: Device
    corner: str
    process: str
    temperature_c: float
    length_um: float

    @property
    def name(self):
        return f"{self.device.name}_{self.corner}_l{self.length_um:g}"


def locked_corners(limits=LIMITS):
    """Process and temperature of each locked corner, from the sign-off limits."""
    try:
        entries = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise GmidError(f"{limits}: can't read the corners ({error})") from None
    corners = {entry["name"]: (entry["process"], float(entry["temp"])) for entry in entries}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise GmidError(f"{limits}: no corner {', '.join(missing)}")
    return corners


def deck_text(job, models):
    device = job.device
    lines = [
        f"gm/ID sweep of {device.name}, L = {job.length_um:g} um, at {job.corner}",
        f".lib {models / 'cornerMOShv.lib'} mos_{job.process}",
        f".temp {job.temperature_c:g}",
        "vg g 0 dc 0 ac 1",
        f"vd d 0 dc {device.sign * VDS_V:g}",
        f"xm d g 0 0 {device.name} w={WIDTH_UM:g}u l={job.length_um:g}u ng={FINGERS}",
        "* drain current as a voltage for .noise",
        "hsense out 0 vd 1",
        ".control",
    ]
    probes = " ".join(device.probe(quantity) for quantity in OPERATING_POINT)
    for k, vgs in enumerate(VGS_V):
        lines += [
            f"alter vg dc={device.sign * vgs:g}",
            "op",
            f"echo gmid point {k}",
            f"print {probes}",
            "noise v(out) vg lin 1 1 1 1",
            "setplot noise1",
            "print all",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed_blocks(text):
    """'name = value' lines after each 'gmid point k' marker, as {k: {name: [values]}}."""
    blocks = {}
    current = None
    for line in text.splitlines():
        marker = re.fullmatch(r"gmid point (\d+)", line.strip())
        if marker:
            current = blocks.setdefault(int(marker.group(1)), {})
            continue
        name, equals, value = line.partition(" = ")
        if current is not None and equals and " " not in name.strip():
            current.setdefault(name.strip(), []).append(value.strip())
    return blocks


def one_value(block, name, where):
    found = block.get(name, [])
    if len(found) != 1:
        raise GmidError(f"{where}: ngspice printed {name} {len(found)} times, expected once")
    try:
        return ngspice_number(found[0])
    except ValueError as error:
        raise GmidError(f"{where}: {name}: {error}") from None


def all_values(block, name, where):
    found = block.get(name, [])
    if not found:
        raise GmidError(f"{where}: ngspice printed no {name}")
    try:
        return [ngspice_number(value) for value in found]
    except ValueError as error:
        raise GmidError(f"{where}: {name}: {error}") from None


def point_row(job, vgs, block, where):
    """Table row of one bias point from the printed operating point and noise vectors."""
    device = job.device
    point = {quantity: one_value(block, device.probe(quantity), where) for quantity in OPERATING_POINT}
    ids, gm, gds = abs(point["ids"]), abs(point["gm"]), abs(point["gds"])
    cgg = point["cgg"] + point["cgsol"] + point["cgdol"] + point["lp_cgbov"]
    for name, value in (("ids", ids), ("gm", gm), ("gds", gds), ("cgg", cgg)):
        if not value > 0:
            raise GmidError(f"{where}: {name} {value:g} is not positive")

    # The drain noise is referred to the gate through gm. ngspice's own input-referred noise floors the
    # gain at 1e-10, and at a gm of 1e-13 S its 1 Hz gain holds a few per mille of overlap feed-through.
    # PSP splits the channel thermal noise into a part correlated with the gate (igig) and the rest (idid)
    flicker = sum(value ** 2 for value in all_values(block, device.noise_prefix + "flicker", where))
    thermal = (one_value(block, device.noise_prefix + "idid", where) ** 2
               + one_value(block, device.noise_prefix + "igig", where) ** 2)
    if not (flicker > 0 and thermal > 0):
        raise GmidError(f"{where}: no flicker or thermal noise at the drain")

    row = {
        "l_um": job.length_um,
        "vgs_v": vgs,
        "vds_v": VDS_V,
        "id_per_w_a_per_um": ids / WIDTH_UM,
        "gm_id_per_v": gm / ids,
        "gm_gds": gm / gds,
        "ft_hz": gm / (2 * math.pi * cgg),
        "vdsat_v": abs(point["vdss"]),
        "cgg_f_per_um": cgg / WIDTH_UM,
        "svg_flicker_1hz_v2_um2_per_hz": flicker / gm ** 2 * WIDTH_UM * job.length_um,
        "svg_thermal_v2_per_hz_times_gm": thermal / gm,
    }
    return [row[column] for column in COLUMNS]


def read_sweep(job, text, source="ngspice"):
    """Rows of one job from the ngspice output; every point must be there exactly once."""
    blocks = printed_blocks(text)
    if sorted(blocks) != list(range(VGS_POINTS)):
        raise GmidError(f"{source}: {len(blocks)} of {VGS_POINTS} bias points printed")
    return [point_row(job, vgs, blocks[k], f"{source}: VGS {vgs:g} V") for k, vgs in enumerate(VGS_V)]


def run_job(job, models, work):
    folder = work / job.name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / "sweep.sp"
    deck.write_text(deck_text(job, models))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise GmidError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise GmidError(f"{deck}: ngspice ran longer than {RUN_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "sweep.log").write_text(log)
    if result.returncode != 0:
        raise GmidError(f"{deck}: ngspice exited with {result.returncode}")
    fatal = NGSPICE_FATAL.search(log)
    if fatal:
        raise GmidError(f"{deck}: {log[fatal.start():].splitlines()[0]}")
    return read_sweep(job, result.stdout, source=str(folder / "sweep.log"))


# Tables

def format_table(rows, first_line):
    lines = [first_line, ",".join(COLUMNS)]
    lines += [",".join(f"{value:.6g}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def source_commit():
    """Short commit of the checkout, marked when this module differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "goplas/gmid.py"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"{commit} with local changes" if changed else commit


def first_line(command, commit):
    return (f"# generated by {command} at {commit}; W {WIDTH_UM:g} um, ng {FINGERS}, |VDS| {VDS_V:g} V, "
            f"body on source; do not edit")


def generate(corners=CORNERS, jobs=JOBS, folder=TABLES, work=WORK, command="python -m goplas.gmid generate"):
    """Sweep both devices at the given corners and write their tables; returns the paths written."""
    if jobs < 1:
        raise GmidError(f"--jobs {jobs}: at least one run at a time")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set; the sweep needs the kit's cornerMOShv.lib")
    models = Path(root) / MODELS
    if not (models / "cornerMOShv.lib").is_file():
        raise GmidError(f"{models / 'cornerMOShv.lib'}: no such file; PDK_ROOT={root} must hold ihp-sg13g2")

    locked = locked_corners()
    job_list = [Job(device, corner, *locked[corner_named(corner)], length)
                for corner in corners for device in DEVICES.values() for length in device.lengths_um]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        swept = list(pool.map(lambda job: run_job(job, models, Path(work)), job_list))

    line = first_line(command, source_commit())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        for device in DEVICES.values():
            rows = [row for job, job_rows in zip(job_list, swept)
                    if job.device == device and job.corner == corner for row in job_rows]
            path = table_path(device.name, corner, folder)
            text = format_table(rows, line)
            path.write_text(text)
            # the written text is held to the reader's rules before anyone uses it
            load_table(device.name, corner, folder)
            written.append((path, len(rows)))
    return written


# Reader

@dataclass
class Branch:
    """Rows of one L from the gm/ID maximum towards strong inversion, in rising gm/ID."""
    gm_id: np.ndarray
    values: dict


@dataclass
class Table:
    device: str
    corner: str
    path: Path
    first_line: str
    rows: np.ndarray
    lengths_um: tuple
    branches: dict

    def column(self, name):
        return self.rows[:, COLUMNS.index(name)]


def load_table(device, corner, folder=TABLES):
    """The table of one device at one corner; a missing, truncated or garbled file raises GmidError."""
    spec = device_named(device)
    corner_named(corner)
    path = table_path(device, corner, folder)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise GmidError(f"{path}: no such table (make gmid writes it)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise GmidError(f"{path}: can't read the table ({error})") from None

    lines = text.splitlines()
    if len(lines) < 2 or not lines[0].startswith("# generated by python -m goplas.gmid generate"):
        raise GmidError(f"{path}:1: first line must name the command that generated the table")
    if lines[1] != ",".join(COLUMNS):
        raise GmidError(f"{path}:2: header is not {','.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise GmidError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            row = [ngspice_number(field.strip()) for field in fields]
        except ValueError as error:
            raise GmidError(f"{path}:{number}: {error}") from None
        if min(row) <= 0:
            raise GmidError(f"{path}:{number}: {COLUMNS[row.index(min(row))]} {min(row):g} is not positive")
        if abs(row[COLUMNS.index("vds_v")] - VDS_V) > SAME:
            raise GmidError(f"{path}:{number}: vds_v {row[2]:g}, the sweep holds |VDS| at {VDS_V:g} V")
        rows.append(row)

    rows = np.array(rows, dtype=float).reshape(-1, len(COLUMNS))
    return Table(device, corner, path, lines[0], rows, spec.lengths_um, table_branches(path, spec, rows))


def table_branches(path, spec, rows):
    """The strong-inversion branch of every L; the L and VGS grids must be the sweep's own."""
    lengths = rows[:, COLUMNS.index("l_um")]
    found = sorted(set(lengths.tolist()))
    if len(found) != len(spec.lengths_um) or not np.allclose(found, spec.lengths_um, rtol=SAME, atol=0):
        raise GmidError(f"{path}: L values {', '.join(f'{value:g}' for value in found)} um, "
                        f"the sweep has {', '.join(f'{value:g}' for value in spec.lengths_um)} um")

    branches = {}
    for length in spec.lengths_um:
        chosen = rows[np.abs(lengths - length) <= SAME * length]
        chosen = chosen[np.argsort(chosen[:, COLUMNS.index("vgs_v")], kind="stable")]
        vgs = chosen[:, COLUMNS.index("vgs_v")]
        if len(vgs) != VGS_POINTS or not np.allclose(vgs, VGS_V, rtol=0, atol=SAME):
            raise GmidError(f"{path}: L = {length:g} um has {len(vgs)} VGS points, not the sweep's "
                            f"{VGS_POINTS} from {VGS_V[0]:g} to {VGS_V[-1]:g} V")

        gm_id = chosen[:, COLUMNS.index("gm_id_per_v")]
        peak = int(np.argmax(gm_id))
        if peak == 0:
            raise GmidError(f"{path}: L = {length:g} um has its largest gm/ID at the first VGS, "
                            f"below the weak-inversion maximum")
        if not np.all(np.diff(gm_id[peak:]) < 0):
            raise GmidError(f"{path}: L = {length:g} um: gm/ID does not fall steadily above "
                            f"VGS {vgs[peak]:g} V")
        strong = chosen[peak:][::-1]
        branches[length] = Branch(strong[:, COLUMNS.index("gm_id_per_v")],
                                  {name: strong[:, k] for k, name in enumerate(COLUMNS)})
    return branches


def along_length(table, length, gm_id, column):
    branch = table.branches[length]
    low, high = branch.gm_id[0], branch.gm_id[-1]
    if not low <= gm_id <= high:
        raise GmidError(f"{table.device} {table.corner}: gm/ID {gm_id:g} /V is outside {low:.4g} to "
                        f"{high:.4g} /V at L = {length:g} um")
    return math.exp(np.interp(math.log(gm_id), np.log(branch.gm_id), np.log(branch.values[column])))


def lookup(table, l_um, gm_id, column):
    """A column at (L, gm/ID), interpolated log-log in gm/ID along each L and then in L between two L.

    Only the branch from the gm/ID maximum towards strong inversion is used, so every gm/ID names
    one bias. A point outside the table raises GmidError; nothing is extrapolated.
    """
    if column not in COLUMNS:
        raise GmidError(f"column {column!r}, expected one of {', '.join(COLUMNS)}")
    if not (math.isfinite(l_um) and math.isfinite(gm_id) and l_um > 0 and gm_id > 0):
        raise GmidError(f"L {l_um!r} um and gm/ID {gm_id!r} /V must be finite and positive")

    lengths = table.lengths_um
    if not lengths[0] * (1 - SAME) <= l_um <= lengths[-1] * (1 + SAME):
        raise GmidError(f"{table.device} {table.corner}: L {l_um:g} um is outside the table's "
                        f"{lengths[0]:g} to {lengths[-1]:g} um")
    for length in lengths:
        if abs(l_um - length) <= SAME * length:
            return along_length(table, length, gm_id, column)

    upper = next(k for k, length in enumerate(lengths) if length > l_um)
    short, long = lengths[upper - 1], lengths[upper]
    fraction = math.log(l_um / short) / math.log(long / short)
    low = math.log(along_length(table, short, gm_id, column))
    high = math.log(along_length(table, long, gm_id, column))
    return math.exp(low + fraction * (high - low))


# Command line

def parser():
    top = argparse.ArgumentParser(prog="python -m goplas.gmid", description="gm/ID tables of the hv MOSFETs")
    commands = top.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("generate", help=f"sweep in ngspice and write the tables in {TABLES}")
    sweep.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    sweep.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time (default {JOBS})")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser().parse_args(argv)
    start = time.monotonic()
    try:
        written = generate(arguments.corners, arguments.jobs,
                           command=shlex.join(["python", "-m", "goplas.gmid", *argv]))
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    for path, count in written:
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({count} rows)")
    print(f"gmid: {len(written)} tables in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
