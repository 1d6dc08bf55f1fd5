"""vdda charge per iteration by block and by cycle of the iteration, from the charge deck at tt."""

import argparse
import os
import subprocess
import sys

import numpy as np

from megrim import measure
from megrim.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = "benches/charge.sp"
COSIM = "build/cosim"
RECORD = "charge.txt"
WINDOW = "window.txt"
CYCLE = 125e-9
SLOW_POWER_LIMIT_UW = 5.0

# the signoff header's kit models at tt
MODELS = [
    (".lib", "cornerMOSlv.lib mos_tt"),
    (".lib", "cornerMOShv.lib mos_tt"),
    (".lib", "cornerRES.lib res_typ"),
    (".lib", "cornerCAP.lib cap_typ"),
    (".lib", "cornerHBT.lib hbt_typ"),
    (".lib", "cornerDIO.lib dio_tt"),
    (".include", "sg13g2_bondpad.lib"),
]
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

RATES = {
    "fast": ("1 MS/s", "benches/loop_fast.inc", 1e6),
    "slow": ("50 kS/s", "benches/loop_slow.inc", 50e3),
}

CYCLES = ["0 clear", "1 phase 2", "2 strobe", "3 phase 1", "idle"]

# blocks on vdda, in the order of the table; their ammeters add up to the supply
BLOCKS = [
    ("map_cell", "map_cell"),
    ("fold_buffer", "fold_buffer"),
    ("tg1", "TG1"),
    ("tg2", "TG2"),
    ("fold_bias", "fold_bias"),
    ("break_replica", "break_replica"),
    ("strongarm", "strongarm"),
    ("shift_bias", "level shifter, bias_c"),
    ("shift_clear", "level shifter, clr_c"),
    ("shift_phi2", "level shifter, phi2_c"),
    ("shift_strobe", "level shifter, strobe_c"),
    ("shift_phi1", "level shifter, phi1_c"),
]

# parts of a block as (label, columns added, columns taken away); the last part of each block is what
# its ammeter draws beyond the devices named before it
PARTS = [
    ("map_cell", [
        ("M3", ["map_m3"], []),
        ("Ry", ["map_ry"], []),
        ("switch, its delayed gate and the rail", ["map_cell"], ["map_m3", "map_ry"]),
    ]),
    ("map_cell, return to vss", [
        ("M1 through Rs", ["map_m1"], []),
        ("M2", ["map_m2"], []),
        ("bleed, through Md", ["map_bleed"], []),
        ("y, and C2 through TG1", ["map_cell"], ["map_m1", "map_m2", "map_bleed"]),
    ]),
    ("break_replica", [
        ("fold branch, M3", ["replica_m3"], []),
        ("fold branch, Ry", ["replica_ry"], []),
        ("threshold stage (vthr)", ["replica_vthr"], []),
        ("switch, rail park and the rail", ["break_replica"], ["replica_m3", "replica_ry", "replica_vthr"]),
    ]),
]

COLUMNS = ["time", "supply", "analog", "core", "clock", "clear", "bit_out"] + [column for column, _ in BLOCKS] + [
    "map_m3", "map_ry", "map_m1", "map_m2", "map_bleed", "replica_m3", "replica_ry", "replica_vthr"]


SOURCES = ["cells", "benches", "megrim", "rtl", "layout", "signoff"]


class ChargeError(Exception):
    pass


# run folders

def header():
    models = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/models")
    if not os.path.isdir(models):
        raise ChargeError(f"{models}: no such folder; PDK_ROOT must name the kit's root")
    return [f"{keyword} {os.path.join(models, line)}" for keyword, line in MODELS]


def spice_init():
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        *[f"osdi {os.path.join(osdi, name)}" for name in OSDI],
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
        # an XSPICE device cuts trtol to 1 unless xtrtol is set before the deck is read
        "set xtrtol=7",
        "",
    ])


def prepare(folder, name, rate):
    program = os.path.join(ROOT, COSIM, "megrim_seq_cosim.vvp")
    if not os.path.isfile(program):
        raise ChargeError(f"{program}: missing; make cosim builds the sequencer's co-simulation")
    models = header()
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spice_init())
    link = os.path.join(folder, "cosim")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.dirname(program), link)
    deck = os.path.join(folder, "charge.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join([
            f"megrim-fold charge by block, {name}",
            "",
            *models,
            f".include {os.path.join(ROOT, DECK)}",
            f".include {os.path.join(ROOT, rate)}",
            ".end",
            "",
        ]))
    return deck


def simulate(runs):
    """Both rates at once, one ngspice process each."""
    started = []
    for name, (_, rate, _) in RATES.items():
        folder = os.path.join(runs, name)
        deck = prepare(folder, name, rate)
        log = open(os.path.join(folder, "charge.log"), "w")
        started.append((folder, log, subprocess.Popen(
            ["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for folder, log, process in started:
        if process.wait() != 0:
            failed.append(f"{folder} (code {process.returncode}, see charge.log)")
        log.close()
    if failed:
        raise ChargeError(f"ngspice failed in {', '.join(failed)}")


# records

def read_record(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle]
    except FileNotFoundError:
        raise ChargeError(f"{path}: missing") from None
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ChargeError(f"{path}: no column {', '.join(missing)}")
    if not rows:
        raise ChargeError(f"{path}: no data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise ChargeError(f"{path}: line {number} has {len(row)} fields, not {len(names)}, so the record is truncated")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ChargeError(f"{path}: {error}") from None
    return {name: data[:, index] for index, name in enumerate(names)}


def read_values(path, names):
    try:
        levels = measure.read_levels(path, names)
    except MeasureError as error:
        raise ChargeError(str(error)) from None
    return [levels[name] for name in names]


def rising_edges(time, signal, level):
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def iteration_origin(time, clock, clear, start, stop):
    """The clock edge that starts the first iteration in the window, and the cycles per iteration."""
    ticks = rising_edges(time, clock, 0.5 * np.max(clock))
    if len(ticks) < 2:
        raise ChargeError("the clock does not run")
    count = np.round((ticks - ticks[0]) / CYCLE)
    # an edge that falls between two time points reads up to a time step late, so the clock's phase
    # is taken as the median over every edge
    offsets = ticks - count * CYCLE
    phase = np.median(offsets)
    if np.max(np.abs(offsets - phase)) > CYCLE / 50:
        raise ChargeError(f"the clock does not rise every {CYCLE:g} s")
    rises = rising_edges(time, clear, 0.5 * np.max(clear))
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise ChargeError(f"clr_c rises {len(rises)} times from {start:g} to {stop:g} s, too few to place the cycles")

    # the sequencer's outputs follow the clock by the bridges' delay, which moves with the time step
    index = np.floor((rises - phase) / CYCLE)
    if np.max(rises - phase - index * CYCLE) > CYCLE / 4:
        raise ChargeError("clr_c does not follow a clock edge within a quarter cycle")
    steps = np.diff(index).astype(int)
    cycles = int(steps[0])
    if np.any(steps != cycles):
        raise ChargeError(f"clr_c rises {np.min(steps)} to {np.max(steps)} cycles apart")
    return phase + index[0] * CYCLE, cycles


def cycle_charges(time, current, start, stop, origin, cycles):
    """Charge of current over start to stop in each cycle of the iteration, with cycle 0 from origin."""
    if time[0] > start or time[-1] < stop:
        raise ChargeError(f"record spans {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")
    first = np.ceil((start - origin) / CYCLE)
    last = np.floor((stop - origin) / CYCLE)
    bounds = origin + CYCLE * np.arange(first, last + 1)
    inside = (time > start) & (time < stop)
    grid = np.unique(np.concatenate([[start, stop], time[inside], bounds[(bounds > start) & (bounds < stop)]]))
    values = np.interp(grid, time, current)
    pieces = 0.5 * (values[1:] + values[:-1]) * np.diff(grid)
    middle = 0.5 * (grid[1:] + grid[:-1])
    index = np.floor((middle - origin) / CYCLE).astype(int) % cycles
    return np.bincount(index, weights=pieces, minlength=cycles)


def by_phase(charges):
    """Cycles 0 to 3, then every idle cycle together."""
    return np.concatenate([charges[:4], [charges[4:].sum()]])


# one rate

def rate_table(folder):
    path = os.path.join(folder, RECORD)
    record = read_record(path)
    start, stop = read_values(os.path.join(folder, WINDOW), ["power_from", "power_to"])
    time = record["time"]
    try:
        origin, cycles = iteration_origin(time, record["clock"], record["clear"], start, stop)
    except ChargeError as error:
        raise ChargeError(f"{path}: {error}") from None
    period = cycles * CYCLE
    iterations = (stop - start) / period
    if abs(iterations - round(iterations)) > 1e-6:
        raise ChargeError(f"{path}: the power window {start:g} to {stop:g} s is not whole iterations of {period:g} s")
    iterations = round(iterations)

    def per_iteration(current):
        try:
            charges = cycle_charges(time, current, start, stop, origin, cycles)
        except ChargeError as error:
            raise ChargeError(f"{path}: {error}") from None
        return by_phase(charges) / iterations

    def charge(plus, minus=()):
        return per_iteration(sum(record[name] for name in plus) - sum((record[name] for name in minus), 0.0))

    return {
        "blocks": [(label, charge([column])) for column, label in BLOCKS],
        "parts": [(block, [(label, charge(plus, minus)) for label, plus, minus in rows]) for block, rows in PARTS],
        "supply": charge(["supply"]),
        "energy": per_iteration(record["supply"] * record["analog"]),
        "core_energy": per_iteration(record["bit_out"] * record["core"]),
        "cycles": cycles,
        "iterations": iterations,
        "window": (start, stop),
    }


# document

def cells(values, digits=3):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return [f"{round(1e12 * value, digits) + 0.0:.{digits}f}" for value in values]


def with_total(values):
    return np.append(values, values.sum())


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


def heading(text, underline="-"):
    return ["", text, underline * len(text), ""]


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise ChargeError("git: not found, so the commit cannot be named") from None
    if done.returncode != 0:
        raise ChargeError(f"git rev-parse ended with code {done.returncode}: {done.stderr.strip()}")
    return done.stdout.strip()


def local_changes():
    """Files of the circuit, the benches and their scripts that differ from the commit."""
    done = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--", *SOURCES],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise ChargeError(f"git status ended with code {done.returncode}: {done.stderr.strip()}")
    return sorted(line[3:] for line in done.stdout.splitlines())


def power_uw(table, name):
    return 1e6 * table["energy"].sum() * RATES[name][2]


def shares(table, title):
    total = table["supply"].sum()
    blocks = sorted(table["blocks"], key=lambda entry: -entry[1].sum())[:3]
    listed = ", ".join(f"{label} {100 * values.sum() / total:.1f}%" for label, values in blocks[:-1])
    label, values = blocks[-1]
    parts = dict(dict(table["parts"])["map_cell"])
    return (f"At {title} the largest shares of the vdda charge are {listed} and {label} "
            f"{100 * values.sum() / total:.1f}%. Within map_cell, Ry carries {100 * parts['Ry'].sum() / total:.1f}% "
            f"of the total and M3 {100 * parts['M3'].sum() / total:.1f}%.")


def document(tables, loop_slow, command, revision, changed):
    columns = CYCLES + ["Iteration"]
    source = f"``{command}`` on commit {revision}"
    if changed:
        source += f", with local changes to {', '.join(changed)}"
    lines = [
        "Supply charge by block",
        "======================",
        "",
        "Every analog stage of megrim-fold draws from vdda only inside cycles 0 to 3 of an iteration "
        "(architecture, Iteration timing), so the energy of an iteration is the charge that each block "
        "takes from vdda in those cycles. The tables below give that charge at tt (3.3 V, 27 C) for both "
        "rates. They come from the charge deck, which is the circuit of the loop benches with one ammeter "
        "in each block's supply and the sequencer co-simulated. Every cell in it is simulated from its "
        "schematic, the loop core included.",
        "",
        "Each figure is the mean over the power window of the loop bench at that rate. Cycle 0 begins at "
        "the clock edge on which clr_c rises, and each cycle is one clock period. A block that turns off "
        "through a delay after the edge that ends phase 1 draws part of its charge in cycle 4, which the "
        "idle column holds together with every later cycle. The vdda total is the current of the analog "
        "supply over the same window, from which the loop benches take power_uw, and the difference row "
        "is the sum of the block rows less that total.",
        "",
        f"The figures below were made by {source}. This file is written by megrim/charge.py from the "
        "records of that run.",
    ]

    lines += heading("Energy per iteration")
    rows = []
    for name, (title, _, frequency) in RATES.items():
        table = tables[name]
        rows.append([title, f"{1e12 * table['supply'].sum():.2f}", f"{1e12 * table['energy'].sum():.1f}",
                     f"{power_uw(table, name):.3f}", f"{1e12 * table['core_energy'].sum():.4f}"])
    lines += list_table(["Rate", "vdda charge (pC)", "vdda energy (pJ)", "vdda power (uW)",
                         "bit_out on vcore (pJ)"], rows)
    lines += ["", shares(tables["slow"], RATES["slow"][0])]
    if loop_slow is not None:
        power, folder = loop_slow
        deck = power_uw(tables["slow"], "slow")
        lines += [
            "",
            f"The loop_slow bench, run at tt by the same command ({folder}), gives power_uw = {power:.4g} uW "
            f"with the loop core simulated from its extraction, {SLOW_POWER_LIMIT_UW - power:.3f} uW under the "
            f"slow_power row's {SLOW_POWER_LIMIT_UW:g} uW. The charge deck gives {deck:.4g} uW, "
            f"{100 * (deck - power) / power:+.1f}% from it.",
        ]

    for name, (title, rate, _) in RATES.items():
        table = tables[name]
        first, last = table["window"]
        bench = os.path.splitext(os.path.basename(rate))[0]
        total = sum(values for _, values in table["blocks"])
        lines += heading(f"Blocks at {title}")
        lines += [
            f"Charge in pC per iteration, the mean of {table['iterations']} iterations of {table['cycles']} "
            f"cycles from {first * 1e6:g} to {last * 1e6:g} us, the power window of {bench}.",
            "",
        ]
        rows = [[label] + cells(with_total(values)) for label, values in table["blocks"]]
        rows.append(["Sum of rows"] + cells(with_total(total)))
        rows.append(["vdda total"] + cells(with_total(table["supply"])))
        rows.append(["Difference"] + cells(with_total(total - table["supply"]), 5))
        lines += list_table(["Block"] + columns, rows)
        lines += [
            "",
            f"bit_out draws {1e12 * table['core_energy'].sum():.4f} pJ per iteration from vcore, "
            "which is not part of the vdda total.",
        ]

        lines += heading(f"Parts at {title}")
        lines += [
            "The map and the replica are split by the static channel currents of their devices, "
            "read from the PSP and r3_cmc models, in pC per iteration. The last row of each group is the "
            "block's supply less the devices above it, so it also holds the charge of the block's "
            "capacitances. The map's return paths split the same supply by where it leaves to vss, "
            "so they add up to the map_cell row again.",
            "",
        ]
        for block, entries in table["parts"]:
            lines += list_table([block] + columns, [[label] + cells(with_total(values)) for label, values in entries])
            lines.append("")
        lines.pop()

    lines += heading("Notes")
    lines += [
        "The clear switch has no vdda terminal. Its gate charge and that of the transmission gates are "
        "drawn by the level shifters that drive them, and the TG rows hold only the n-well currents.",
        "",
    ]
    return "\n".join(lines)


def loop_slow_power(path):
    (power,) = read_values(path, ["power_uw"])
    return power, f"run folder {os.path.relpath(os.path.dirname(os.path.abspath(path)), ROOT)}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m megrim.charge")
    parser.add_argument("runs", help="folder for the run at each rate")
    parser.add_argument("--table", required=True, help="the reStructuredText file to write")
    parser.add_argument("--command", required=True, help="the command that the table names as its source")
    parser.add_argument("--loop-slow", help="levels.txt of a loop_slow run at tt, for its power_uw")
    parser.add_argument("--records-only", action="store_true", help="read the records already in RUNS")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.records_only:
            simulate(arguments.runs)
        tables = {name: rate_table(os.path.join(arguments.runs, name)) for name in RATES}
        loop_slow = loop_slow_power(arguments.loop_slow) if arguments.loop_slow else None
        text = document(tables, loop_slow, arguments.command, commit(), local_changes())
    except (ChargeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(arguments.table, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
