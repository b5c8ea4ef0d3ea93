import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

REPO_ROOT = Path(__file__).resolve().parent.parent
TABLES_DIR = Path(__file__).resolve().parent / "tables"
DEFAULT_RUN_DIR = Path("/tmp/run_tables")

MAX_PARALLEL_RUNS = 2
RUN_GUARD_SECONDS = 900  # hang guard only, a run that hits it raises


class SizingError(RuntimeError):
    pass


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = (
    Corner("tt", "mos_tt", 1.20, 27.0),
    Corner("ss_cold", "mos_ss", 1.14, -40.0),
    Corner("ff_hot", "mos_ff", 1.26, 85.0),
)


# SWEEPS

GMID_STEP = 0.025
GMID_WIDTH_UM = 1.0
GMID_LENGTHS_UM = (0.13, 0.26)

INPUT_L_UM = 0.13
INPUT_WIDTH_UM = 1.0
INPUT_GATE_START = 0.40
INPUT_GATE_STOP = 0.80
INPUT_GATE_STEP = 0.01
INPUT_RANGE = (0.45, 0.75)

DELAY_L_UM = 0.13
DELAY_WN_UM = (0.3, 0.5, 1.0, 2.0, 4.0)
DELAY_LOADS_FF = (2.0, 5.0, 10.0, 20.0, 40.0)
DELAY_PERIOD_NS = 8.0
DELAY_START_NS = 1.0
DELAY_EDGE_PS = 20.0
DELAY_MAX_STEP_PS = 1.0
SETTLE_FRACTION = 0.01

SUMMARY_VGS = 0.6

DECK_OPTIONS = ".options method=gear reltol=1e-4"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
DEVICES = ("nmos", "pmos")


def pdk_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    ngspice_dir = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = ngspice_dir / "models" / "cornerMOSlv.lib"
    osdi = [ngspice_dir / "osdi" / name for name in OSDI_FILES]
    for path in [models, *osdi]:
        if not path.is_file():
            raise SizingError(f"PDK file not found: {path}")
    return models, osdi


def grid(start, stop, step):
    count = int(math.floor((stop - start) / step + 1e-9))
    return [round(start + k * step, 9) for k in range(count + 1)]


def length_tag(length_um):
    return f"l{round(length_um * 1000):d}n"


def wn_tag(wn_um):
    return f"wn{round(wn_um * 1000):d}n"


def um(value):
    return f"{value:g}u"


# DECKS
#
# gm, gds, ids and vth are read from the PSP instance that the kit subcircuit
# places inside each transistor. Instance x1 of sg13_lv_nmos becomes
# n.x1.nsg13_lv_nmos after flattening (listed by `display` after a `save` of
# the instance parameters, and by `show all`), so the deck saves
# @n.x1.nsg13_lv_nmos[gm] and its siblings before the sweep and copies them
# into short vectors, because `print` cuts column headers at 15 characters.

def deck_header(title, corner, models):
    return [
        title,
        f".lib {models} {corner.section}",
        f".temp {corner.temp:g}",
        DECK_OPTIONS,
    ]


def control_prologue():
    return [".control", "set nobreak", "set width=1000", "set numdgt=10"]


def gmid_deck(corner, device, length_um, models):
    title = f"* gm/ID sweep sg13_lv_{device} L={length_um:g}u W={GMID_WIDTH_UM:g}u {corner.name}"
    vdd = corner.vdd
    stop = grid(0.0, vdd, GMID_STEP)[-1]
    instance = f"n.x1.nsg13_lv_{device}"
    lines = deck_header(title, corner, models)

    # PMOS is swept by its source-gate voltage, so vgs_V in the table is |VGS|
    if device == "nmos":
        lines += [
            f"vd d 0 {vdd / 2:g}",
            "vsweep g 0 0",
            f"x1 d g 0 0 sg13_lv_nmos w={um(GMID_WIDTH_UM)} l={um(length_um)}",
        ]
    else:
        lines += [
            f"vs s 0 {vdd:g}",
            f"vd d 0 {vdd / 2:g}",
            "vsweep s g 0",
            f"x1 d g s s sg13_lv_pmos w={um(GMID_WIDTH_UM)} l={um(length_um)}",
        ]

    names = ("gm", "gds", "ids", "vth")
    lines += control_prologue()
    lines.append("save " + " ".join(f"@{instance}[{name}]" for name in names))
    lines.append(f"dc vsweep 0 {stop:.6f} {GMID_STEP:g}")
    lines += [f"let {name} = @{instance}[{name}]" for name in names]
    lines += ["echo @@begin gmid", "print " + " ".join(names), "echo @@end gmid"]
    lines += [".endc", ".end"]
    return title, lines


def input_current_deck(corner, models):
    title = f"* input device current sg13_lv_nmos/pmos L={INPUT_L_UM:g}u {corner.name}"
    vdd = corner.vdd
    stop = grid(INPUT_GATE_START, INPUT_GATE_STOP, INPUT_GATE_STEP)[-1]
    lines = deck_header(title, corner, models)
    lines += [
        f"vdn dn 0 {vdd / 2:g}",
        "vgn gn 0 0.6",
        f"xn dn gn 0 0 sg13_lv_nmos w={um(INPUT_WIDTH_UM)} l={um(INPUT_L_UM)}",
        f"vsp sp 0 {vdd:g}",
        f"vdp dp 0 {vdd / 2:g}",
        "vgp gp 0 0.6",
        f"xp dp gp sp sp sg13_lv_pmos w={um(INPUT_WIDTH_UM)} l={um(INPUT_L_UM)}",
    ]
    lines += control_prologue()
    sweep = f"{INPUT_GATE_START:g} {stop:.6f} {INPUT_GATE_STEP:g}"

    # drain current from the drain supply, positive into the NMOS and out of the PMOS drain
    lines += [
        f"dc vgn {sweep}",
        "let idn = -vdn#branch",
        "echo @@begin nmos",
        "print idn",
        "echo @@end nmos",
        f"dc vgp {sweep}",
        "let idp = vdp#branch",
        "echo @@begin pmos",
        "print idp",
        "echo @@end pmos",
        ".endc",
        ".end",
    ]
    return title, lines


DELAY_NAMES = ("tpd_rise", "tpd_fall", "t_rise", "t_fall", "v_low", "v_high")


def delay_times():
    half = DELAY_PERIOD_NS / 2
    start = DELAY_START_NS
    return {
        "pulse_width_ns": half - DELAY_EDGE_PS * 1e-3,
        "stop_ns": start + 2 * DELAY_PERIOD_NS,
        "low_check_ns": start + DELAY_PERIOD_NS - 0.01,
        "high_check_ns": start + DELAY_PERIOD_NS + half - 0.01,
    }


def delay_deck(corner, wn_um, models):
    title = f"* inverter delay Wn={wn_um:g}u Wp={2 * wn_um:g}u L={DELAY_L_UM:g}u {corner.name}"
    vdd = corner.vdd
    times = delay_times()
    wn = um(wn_um)
    wp = um(2 * wn_um)
    length = um(DELAY_L_UM)
    lines = deck_header(title, corner, models)
    lines += [
        f"vdd vdd 0 {vdd:g}",
        f"vin src 0 pulse(0 {vdd:g} {DELAY_START_NS:g}n {DELAY_EDGE_PS:g}p {DELAY_EDGE_PS:g}p "
        f"{times['pulse_width_ns']:g}n {DELAY_PERIOD_NS:g}n)",
        f"xdn drv src 0 0 sg13_lv_nmos w={wn} l={length}",
        f"xdp drv src vdd vdd sg13_lv_pmos w={wp} l={length}",
        f"xun out drv 0 0 sg13_lv_nmos w={wn} l={length}",
        f"xup out drv vdd vdd sg13_lv_pmos w={wp} l={length}",
        f"cload out 0 {DELAY_LOADS_FF[0]:g}f",
    ]
    lines += control_prologue()

    # The load is a plain capacitor, so cornerCAP.lib is not loaded.
    # Delays are taken in the second period only, so the first edges after the operating point do not count
    mid = vdd / 2
    low = 0.1 * vdd
    high = 0.9 * vdd
    for load in DELAY_LOADS_FF:
        lines += [
            f"alter cload {load:g}e-15",
            f"tran {DELAY_MAX_STEP_PS:g}p {times['stop_ns']:g}n 0 {DELAY_MAX_STEP_PS:g}p",
            f"meas tran tpd_rise trig v(drv) val={mid:g} fall=2 targ v(out) val={mid:g} rise=2",
            f"meas tran tpd_fall trig v(drv) val={mid:g} rise=2 targ v(out) val={mid:g} fall=2",
            f"meas tran t_rise trig v(out) val={low:g} rise=2 targ v(out) val={high:g} rise=2",
            f"meas tran t_fall trig v(out) val={high:g} fall=2 targ v(out) val={low:g} fall=2",
            f"meas tran v_low find v(out) at={times['low_check_ns']:g}n",
            f"meas tran v_high find v(out) at={times['high_check_ns']:g}n",
            f"echo @@begin load{load:g}",
            "print " + " ".join(DELAY_NAMES),
            f"echo @@end load{load:g}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return title, lines


def spiceinit(osdi):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


# NGSPICE OUTPUT PARSING

FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALAR_LINE = re.compile(rf"^(\w+)\s*=\s*({FLOAT})$")
ANALYSIS_NAMES = ("DC transfer characteristic", "Transient Analysis", "Operating Point")
FAILURE_PATTERN = re.compile(
    r"error|fail|abort|timestep too small|singular|not available|no convergence|"
    r"gmin stepping|source stepping|cannot|can't|unknown",
    re.IGNORECASE,
)


def check_log(stdout, stderr):
    for stream in (stdout, stderr):
        for line in stream.splitlines():
            if FAILURE_PATTERN.search(line):
                raise SizingError(f"ngspice reported a failure: {line.strip()}")


def parse_blocks(text):
    blocks = {}
    current = None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("@@begin "):
            if current is not None:
                raise SizingError(f"block {current} is not closed")
            current = stripped[len("@@begin "):]
            if current in blocks:
                raise SizingError(f"block {current} appears twice")
            blocks[current] = []
        elif stripped.startswith("@@end "):
            key = stripped[len("@@end "):]
            if key != current:
                raise SizingError(f"block end {key} does not match {current}")
            current = None
        elif current is not None:
            blocks[current].append(line)
    if current is not None:
        raise SizingError(f"block {current} is not closed")
    return blocks


def require_block(blocks, key):
    if key not in blocks:
        raise SizingError(f"block {key} missing from ngspice output")
    return blocks[key]


def to_float(text):
    if not re.fullmatch(FLOAT, text):
        raise SizingError(f"unparsed value {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise SizingError(f"non-finite value {text!r}")
    return value


def parse_table(lines, title, columns, sweep):
    """Parse a `print` table and check its sweep column against the expected grid."""
    header = ["Index", "v-sweep", *columns]
    rows = []
    seen_header = False
    for line in lines:
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"}:
            continue
        if not seen_header:
            fields = stripped.split()
            if fields == header:
                seen_header = True
            elif stripped.lower() == title.strip().lower() or stripped.startswith(ANALYSIS_NAMES):
                continue
            else:
                raise SizingError(f"unexpected line before table header: {stripped!r}")
            continue
        fields = stripped.split()
        if len(fields) != len(header):
            raise SizingError(f"table row has {len(fields)} fields, expected {len(header)}: {stripped!r}")
        if fields[0] != str(len(rows)):
            raise SizingError(f"table row index {fields[0]!r}, expected {len(rows)}")
        rows.append([to_float(field) for field in fields[1:]])
    if not seen_header:
        raise SizingError(f"table header {' '.join(header)} not found")
    if len(rows) != len(sweep):
        raise SizingError(f"table has {len(rows)} rows, expected {len(sweep)}")
    for row, expected in zip(rows, sweep):
        if abs(row[0] - expected) > 1e-6:
            raise SizingError(f"sweep point {row[0]} does not match expected {expected}")
    table = {"sweep": [row[0] for row in rows]}
    for index, name in enumerate(columns, start=1):
        table[name] = [row[index] for row in rows]
    return table


def parse_scalars(lines, names):
    values = {}
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        match = SCALAR_LINE.match(stripped)
        if not match:
            raise SizingError(f"unparsed line {stripped!r}")
        name, text = match.groups()
        if name not in names:
            raise SizingError(f"unexpected value {name}")
        if name in values:
            raise SizingError(f"value {name} printed twice")
        values[name] = to_float(text)
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"missing values: {', '.join(missing)}")
    return values


# TABLE LOGIC

def gmid_rows(table, width_um):
    rows = []
    for vgs, gm, gds, ids, vth in zip(table["sweep"], table["gm"], table["gds"], table["ids"], table["vth"]):
        current = abs(ids)
        if current <= 0.0:
            raise SizingError(f"zero drain current at VGS {vgs}")
        rows.append({
            "vgs_V": vgs,
            "id_per_w_A_per_um": current / width_um,
            "gm_over_id_per_V": gm / current,
            "gds_over_id_per_V": gds / current,
            "vth_V": abs(vth),
        })
    return rows


def interpolate(x0, y0, x1, y1, y):
    if y1 == y0:
        return x0
    return x0 + (x1 - x0) * (y - y0) / (y1 - y0)


def gmid_knee(rows):
    """VGS where gm/ID has fallen to half its peak, and the model Vth there."""
    values = [row["gm_over_id_per_V"] for row in rows]
    peak_index = max(range(len(values)), key=values.__getitem__)
    target = values[peak_index] / 2
    for index in range(peak_index + 1, len(rows)):
        if values[index] <= target:
            before, after = rows[index - 1], rows[index]
            vgs = interpolate(before["vgs_V"], values[index - 1], after["vgs_V"], values[index], target)
            vth = interpolate(before["vth_V"], values[index - 1], after["vth_V"], values[index], target)
            return vgs, vth
    raise SizingError("gm/ID never falls to half its peak within the sweep")


def value_at(rows, key, vgs):
    for row in rows:
        if abs(row["vgs_V"] - vgs) < 1e-6:
            return row[key]
    raise SizingError(f"no sweep point at VGS {vgs}")


def slope(xs, ys):
    if len(xs) != len(ys) or len(xs) < 2:
        raise SizingError("slope needs at least two points")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0.0:
        raise SizingError("slope needs distinct loads")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def delay_rows(wn_um, measurements, vdd):
    rows = []
    for load in DELAY_LOADS_FF:
        values = measurements[load]
        if values["v_low"] > SETTLE_FRACTION * vdd or values["v_high"] < (1 - SETTLE_FRACTION) * vdd:
            raise SizingError(f"output not settled before the edges at Wn {wn_um} um, {load} fF")
        for name in ("tpd_rise", "tpd_fall", "t_rise", "t_fall"):
            if values[name] <= 0.0:
                raise SizingError(f"{name} is not positive at Wn {wn_um} um, {load} fF")
        rows.append({
            "wn_um": wn_um,
            "cload_fF": load,
            "tpd_rise_ps": values["tpd_rise"] * 1e12,
            "tpd_fall_ps": values["tpd_fall"] * 1e12,
            "t_rise_ps": values["t_rise"] * 1e12,
            "t_fall_ps": values["t_fall"] * 1e12,
        })
    return rows


def delay_slope_row(rows):
    loads = [row["cload_fF"] for row in rows]
    rise = [row["tpd_rise_ps"] for row in rows]
    fall = [row["tpd_fall_ps"] for row in rows]
    mean = [(r + f) / 2 for r, f in zip(rise, fall)]
    return {
        "wn_um": rows[0]["wn_um"],
        "rise_ps_per_fF": slope(loads, rise),
        "fall_ps_per_fF": slope(loads, fall),
        "mean_ps_per_fF": slope(loads, mean),
    }


# RUNNING

@dataclass
class Job:
    key: str
    title: str
    lines: list


def run_job(job, run_dir):
    deck = run_dir / f"{job.key}.cir"
    deck.write_text("\n".join(job.lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=run_dir, capture_output=True, text=True,
            timeout=RUN_GUARD_SECONDS, env=environment, stdin=subprocess.DEVNULL,
        )
    except subprocess.TimeoutExpired as exc:
        raise SizingError(f"{job.key}: ngspice did not finish within {RUN_GUARD_SECONDS} s") from exc
    (run_dir / f"{job.key}.log").write_text(result.stdout)
    (run_dir / f"{job.key}.err").write_text(result.stderr)
    if result.returncode != 0:
        raise SizingError(f"{job.key}: ngspice exited with {result.returncode}")
    try:
        check_log(result.stdout, result.stderr)
        return parse_blocks(result.stdout)
    except SizingError as exc:
        raise SizingError(f"{job.key}: {exc}") from exc


def build_jobs(models):
    jobs = []
    for corner in CORNERS:
        for device in DEVICES:
            for length in GMID_LENGTHS_UM:
                title, lines = gmid_deck(corner, device, length, models)
                jobs.append(Job(f"{corner.name}_gmid_{device}_{length_tag(length)}", title, lines))
        title, lines = input_current_deck(corner, models)
        jobs.append(Job(f"{corner.name}_input_current", title, lines))
        for wn in DELAY_WN_UM:
            title, lines = delay_deck(corner, wn, models)
            jobs.append(Job(f"{corner.name}_delay_{wn_tag(wn)}", title, lines))
    return jobs


def run_all(jobs, run_dir):
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_PARALLEL_RUNS) as pool:
        futures = {pool.submit(run_job, job, run_dir): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            results[job.key] = future.result()
    return results


# TABLE FILES

def header_line(corner):
    return (f"# generated by flashadc/sizing.py with ngspice at corner {corner.name} "
            f"({corner.section}), VDD {corner.vdd:.2f} V, {corner.temp:g} C")


def format_value(value):
    return f"{value:.6g}"


def write_table(path, corner, columns, rows):
    with path.open("w", newline="") as handle:
        handle.write(header_line(corner) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[column] if isinstance(row[column], str) else format_value(row[column])
                             for column in columns])


GMID_COLUMNS = ["vgs_V", "id_per_w_A_per_um", "gm_over_id_per_V", "gds_over_id_per_V", "vth_V"]
INPUT_COLUMNS = ["vg_V", "nmos_id_A_per_um", "pmos_id_A_per_um"]
DELAY_COLUMNS = ["wn_um", "cload_fF", "tpd_rise_ps", "tpd_fall_ps", "t_rise_ps", "t_fall_ps"]
SLOPE_COLUMNS = ["wn_um", "rise_ps_per_fF", "fall_ps_per_fF", "mean_ps_per_fF"]
SUMMARY_COLUMNS = ["device", "l_um", "vth_V", "vgs_knee_V", "id_per_w_at_0p6_A_per_um",
                   "gm_over_id_at_0p6_per_V"]


def build_tables(corner, results, jobs_by_key, tables_dir):
    summary = []
    headline = {}

    # gm/ID
    for device in DEVICES:
        for length in GMID_LENGTHS_UM:
            key = f"{corner.name}_gmid_{device}_{length_tag(length)}"
            sweep = grid(0.0, corner.vdd, GMID_STEP)
            table = parse_table(require_block(results[key], "gmid"), jobs_by_key[key].title,
                                ["gm", "gds", "ids", "vth"], sweep)
            rows = gmid_rows(table, GMID_WIDTH_UM)
            write_table(tables_dir / f"gmid_{device}_{length_tag(length)}_{corner.name}.csv",
                        corner, GMID_COLUMNS, rows)
            knee_vgs, knee_vth = gmid_knee(rows)
            summary.append({
                "device": f"sg13_lv_{device}",
                "l_um": length,
                "vth_V": knee_vth,
                "vgs_knee_V": knee_vgs,
                "id_per_w_at_0p6_A_per_um": value_at(rows, "id_per_w_A_per_um", SUMMARY_VGS),
                "gm_over_id_at_0p6_per_V": value_at(rows, "gm_over_id_per_V", SUMMARY_VGS),
            })

    # input device current
    key = f"{corner.name}_input_current"
    sweep = grid(INPUT_GATE_START, INPUT_GATE_STOP, INPUT_GATE_STEP)
    nmos = parse_table(require_block(results[key], "nmos"), jobs_by_key[key].title, ["idn"], sweep)
    pmos = parse_table(require_block(results[key], "pmos"), jobs_by_key[key].title, ["idp"], sweep)
    rows = []
    for vg, idn, idp in zip(sweep, nmos["idn"], pmos["idp"]):
        if idn <= 0.0 or idp <= 0.0:
            raise SizingError(f"{key}: drain current not positive at gate {vg} V")
        rows.append({"vg_V": vg, "nmos_id_A_per_um": idn / INPUT_WIDTH_UM,
                     "pmos_id_A_per_um": idp / INPUT_WIDTH_UM})
    write_table(tables_dir / f"input_current_{corner.name}.csv", corner, INPUT_COLUMNS, rows)
    for device, column in (("nmos", "nmos_id_A_per_um"), ("pmos", "pmos_id_A_per_um")):
        low = next(row[column] for row in rows if abs(row["vg_V"] - INPUT_RANGE[0]) < 1e-6)
        high = next(row[column] for row in rows if abs(row["vg_V"] - INPUT_RANGE[1]) < 1e-6)
        headline[f"{device}_input_range"] = (low, high)

    # inverter delay
    delay_table = []
    slope_table = []
    for wn in DELAY_WN_UM:
        key = f"{corner.name}_delay_{wn_tag(wn)}"
        measurements = {}
        for load in DELAY_LOADS_FF:
            try:
                measurements[load] = parse_scalars(require_block(results[key], f"load{load:g}"),
                                                   DELAY_NAMES)
            except SizingError as exc:
                raise SizingError(f"{key}, {load:g} fF: {exc}") from exc
        rows = delay_rows(wn, measurements, corner.vdd)
        delay_table += rows
        slope_table.append(delay_slope_row(rows))
    write_table(tables_dir / f"inverter_delay_{corner.name}.csv", corner, DELAY_COLUMNS, delay_table)
    write_table(tables_dir / f"inverter_delay_per_ff_{corner.name}.csv", corner, SLOPE_COLUMNS, slope_table)
    write_table(tables_dir / f"device_summary_{corner.name}.csv", corner, SUMMARY_COLUMNS, summary)

    headline["summary"] = summary
    headline["slope_1um"] = next(row for row in slope_table if row["wn_um"] == 1.0)
    return headline


def print_headline(corner, headline):
    print(f"{corner.name}: VDD {corner.vdd:.2f} V, {corner.temp:g} C")
    for row in headline["summary"]:
        print(f"  {row['device']} L={row['l_um']:g}u  Vth {row['vth_V']:.3f} V  "
              f"knee {row['vgs_knee_V']:.3f} V  ID/W(0.6 V) {row['id_per_w_at_0p6_A_per_um'] * 1e6:.2f} uA/um  "
              f"gm/ID(0.6 V) {row['gm_over_id_at_0p6_per_V']:.2f} 1/V")
    for device in DEVICES:
        low, high = headline[f"{device}_input_range"]
        print(f"  {device} input current at gate {INPUT_RANGE[0]:g} V / {INPUT_RANGE[1]:g} V: "
              f"{low * 1e6:.3g} / {high * 1e6:.3g} uA/um")
    slope_row = headline["slope_1um"]
    print(f"  Wn=1u inverter: rise {slope_row['rise_ps_per_fF']:.3f}, fall {slope_row['fall_ps_per_fF']:.3f}, "
          f"mean {slope_row['mean_ps_per_fF']:.3f} ps/fF")


def check_run_dir(run_dir):
    resolved = run_dir.resolve()
    if resolved == REPO_ROOT or REPO_ROOT in resolved.parents:
        raise SizingError(f"run folder {resolved} is inside the repository")
    return resolved


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate the sizing tables with ngspice.")
    parser.add_argument("--run-dir", type=Path, default=DEFAULT_RUN_DIR,
                        help=f"folder for decks and logs (default {DEFAULT_RUN_DIR})")
    args = parser.parse_args(argv)

    run_dir = check_run_dir(args.run_dir)
    models, osdi = pdk_paths()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit(osdi))
    TABLES_DIR.mkdir(exist_ok=True)

    started = time.monotonic()
    jobs = build_jobs(models)
    results = run_all(jobs, run_dir)
    jobs_by_key = {job.key: job for job in jobs}
    for corner in CORNERS:
        headline = build_tables(corner, results, jobs_by_key, TABLES_DIR)
        print_headline(corner, headline)
    print(f"{len(jobs)} ngspice runs in {time.monotonic() - started:.1f} s, tables in {TABLES_DIR}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizingError as exc:
        print(f"sizing: {exc}", file=sys.stderr)
        sys.exit(1)
