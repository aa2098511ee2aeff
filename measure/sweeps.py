import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from measure.table import rows, simulated
from measure.waves import MeasureError

BITCO = "signoff/bitco.toml"
CROSSINGS = "sweeps/crossings.toml"
CROSSING_CORNERS = ["ss_cold", "ff_hot_low_supply", "ff_hot_passives_high", "ss_cold_passives_low",
                    "sf_hot_low_supply", "fs_cold_high_supply"]
CROSSING_BENCHES = ["margins", "loop", "cmloop", "settle", "wake", "pd"]
WORKERS = 3
RUN_LINE = re.compile(r"^(\w+) ([^:]+): (.*)$")
SPREAD = re.compile(r"^(\S+?)\.\.(\S+)\(sigma (\S+)\)$")  # min..max(sigma s) of a mismatch run
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
# Figure of the offset bench: its title and the row of signoff/bitco.toml that holds it
OFFSET_ROWS = {"vos_mv": ("input offset", "offset"), "vocm_error_mv": ("output common-mode error", "vocm_mismatch")}
# Device probes need the schematic; every other bench runs on the extracted core, as in sign-off
SCHEMATIC_BENCHES = ("margins",)
DCGAIN_SAMPLES = 30
DCGAIN_WORKERS = 2
# The sign-off's hot corner, then the hot low-supply crossings, where the nominal gain is smallest
DCGAIN_CORNERS = (("ff_hot", BITCO), ("ff_hot_low_supply", CROSSINGS), ("sf_hot_low_supply", CROSSINGS))
DCGAIN_NAMES = ("gain_db", "vocm_plus_v", "vocm_minus_v")
DCGAIN_OUT = Path("build/dcgain30")
OFFSET_SAMPLES = 200
OFFSET_WORKERS = 2
OFFSET_RUNS = Path("build/signoff/bitco.sim.offset/spec/offset")


class SweepError(Exception):
    pass


def limit(row_name):
    """Bound of a row of signoff/bitco.toml and its locked limits, as ('min' or 'max', value)."""
    for row in rows("bitco"):
        if row["name"] == row_name:
            return ("min", row["min"]) if "min" in row else ("max", row["max"])
    raise SweepError(f"no row {row_name} in signoff/bitco.toml")


# SIGNOFF SIM OUTPUT

def parse_run(stdout, bench, spread=False):
    """Figures of one bench from signoff sim's output, and the items that could not be read. With
    spread, the min, max and sigma of its mismatch line; without, the figures of its other lines."""
    figures, problems = {}, []
    for line in stdout.splitlines():
        match = RUN_LINE.match(line)
        if not match or match.group(1) != bench or match.group(2).endswith(" mismatch") != spread:
            continue
        for item in match.group(3).split(", "):
            name, equals, value = item.partition("=")
            found = SPREAD.match(value)
            if not equals or spread != bool(found):
                problems.append(item)
                continue
            try:
                values = [float(v) for v in (found.groups() if found else [value])]
            except ValueError:
                problems.append(item)
                continue
            figures.setdefault(name, []).extend(values)
    if not figures:
        problems.append(f"no {'mismatch ' if spread else ''}figures of {bench}")
    return figures, problems


def command_line(config, bench, corner, *options, schematic=True):
    return ["signoff", "sim", config, bench, "--corner", corner, *(["--schematic"] if schematic else []), *options]


def simulate(config, bench, corner, *options, spread=False, schematic=True):
    """Figures printed by one signoff sim run, the reasons it gave none, and its wall time in seconds."""
    start = time.monotonic()
    run = subprocess.run(command_line(config, bench, corner, *options, schematic=schematic), capture_output=True,
                         text=True)
    figures, problems = parse_run(run.stdout, bench, spread)
    if run.returncode != 0:
        problems.append(f"exit {run.returncode}: {' '.join(run.stderr.split()[-40:]) or 'no message'}")
    return figures, problems, time.monotonic() - start


def commit():
    """The sources' commit, for a record. Changes under doc/ are records and notes, not sources."""
    def git(*words):
        return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout.strip()
    changed = git("status", "--porcelain", "--", ".", ":!doc")
    return f"commit {git('rev-parse', '--short', 'HEAD')}{' with uncommitted changes' if changed else ''}"


def stamp():
    """Start time and the sources' commit, for a record's first line."""
    return f"{datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC on {commit()}"


def minutes(seconds):
    whole = round(seconds)
    return f"{whole // 60} min {whole % 60} s"


def shown(values):
    return " ".join(f"{v:.4g}" for v in values)


# CROSSINGS

def bench_at_crossings(bench):
    # one bench's runs share a folder, so its corners go one after another
    return [simulate(CROSSINGS, bench, corner, schematic=bench in SCHEMATIC_BENCHES) for corner in CROSSING_CORNERS]


def crossings(report):
    began = stamp()
    jobs = [(bench, corner) for bench in CROSSING_BENCHES for corner in CROSSING_CORNERS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = [result for per_bench in pool.map(bench_at_crossings, CROSSING_BENCHES) for result in per_bench]
    lines = ["# Crossings", "",
             f"Runs by `make crossings`, started {began}: "
             f"`{' '.join(command_line(CROSSINGS, 'BENCH', 'CORNER', schematic=False))}` for each bench and corner "
             f"below, {WORKERS} at once. The core is simulated as Magic extracts it, with capacitance only, and the "
             f"other blocks as schematics; {', '.join(SCHEMATIC_BENCHES)} probes devices and runs on the schematic "
             f"(`--schematic`).", "",
             "| bench | corner | figures | problems | time |", "|---|---|---|---|---|"]
    for (bench, corner), (figures, problems, seconds) in zip(jobs, results):
        text = ", ".join(f"{name} {shown(values)}" for name, values in figures.items())
        lines.append(f"| {bench} | {corner} | {text} | {'; '.join(problems) or 'none'} | {seconds:.0f} s |")
    Path(report).write_text("\n".join(lines) + "\n")
    return all(not problems for _, problems, _ in results)


# OFFSET

def offset_lines(figures):
    """One line per figure of OFFSET_ROWS, and whether each sigma is within its row's limit."""
    lines, passed = [], True
    for name, (title, row_name) in OFFSET_ROWS.items():
        values = figures.get(name, [])
        if len(values) != 3:
            raise SweepError(f"{name}: {len(values)} values, not min, max and sigma")
        low, high, sigma = values
        _, bound = limit(row_name)
        within = sigma <= bound
        passed &= within
        lines.append(f"| {title}, row {row_name} ({name}) | {low:.3f} | {high:.3f} | {sigma:.3f} | {bound:g} | "
                     f"{'met' if within else 'missed'} |")
    return lines, passed


def check_spread(samples, name, printed):
    """The samples' smallest and largest figure NAME against the min..max that signoff sim PRINTED,
    which it gives to a few digits only."""
    values = [sample[name] for sample in samples.values()]
    if len(printed) != 3 or not math.isclose(min(values), printed[0], rel_tol=5e-3, abs_tol=1e-3) \
            or not math.isclose(max(values), printed[1], rel_tol=5e-3, abs_tol=1e-3):
        raise SweepError(f"the sample folders' {name} {min(values):.5g} to {max(values):.5g} are not the "
                         f"{'..'.join(f'{v:.5g}' for v in printed[:2]) or 'missing'} that signoff sim printed")


def write_samples(path, header, samples, names):
    """Each sample's figures as CSV, after `# key = value` lines that name the run."""
    lines = [f"# {key} = {value}" for key, value in header.items()]
    lines.append(",".join(("sample", *names)))
    lines += [",".join((str(number), *(f"{sample[name]:.6g}" for name in names))) for number, sample in samples.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def offset200(report):
    began = stamp()
    options = ("--samples", str(OFFSET_SAMPLES), "-j", str(OFFSET_WORKERS))
    command = " ".join(command_line(BITCO, "offset", "tt", *options))
    figures, problems, seconds = simulate(BITCO, "offset", "tt", *options, spread=True)
    samples_path = Path(report).with_suffix(".csv")
    lines = ["# Offset, 200 samples", "",
             f"Run on the schematic by `make offset200`, started {began}, {seconds / 60:.0f} min: `{command}`. "
             f"Fixed-seed mismatch, {OFFSET_SAMPLES} samples at tt; the limits apply to sigma. Each sample's figures, "
             f"as its ngspice log under {OFFSET_RUNS} prints them, are in {samples_path.name}.", "",
             "| figure | min (mV) | max (mV) | sigma (mV) | limit on sigma (mV) | status |", "|---|---|---|---|---|---|"]
    passed = False
    try:
        table, passed = offset_lines(figures)
        lines += table
    except SweepError as error:
        problems.append(str(error))
    samples_path.unlink(missing_ok=True)
    try:
        samples = read_samples(OFFSET_RUNS, "tt", OFFSET_SAMPLES, tuple(OFFSET_ROWS), log="run.log", reader=read_printed)
        for name in OFFSET_ROWS:
            check_spread(samples, name, figures.get(name, []))
        write_samples(samples_path, {"command": f"make offset200 ({command})", "started": began,
                                     "netlist": "schematic"}, samples, tuple(OFFSET_ROWS))
    except SweepError as error:
        problems.append(str(error))
    lines += ["", f"Problems: {'; '.join(problems) or 'none'}."]
    Path(report).write_text("\n".join(lines) + "\n")
    return passed and not problems


# DC GAIN UNDER MISMATCH

def figure_value(path, line, match):
    """The finite number of a `name = value` line that FIGURE_LINE matched."""
    try:
        value = float(match.group(2))
    except ValueError:
        raise SweepError(f"{path}: unread line {line!r}")
    if not math.isfinite(value):
        raise SweepError(f"{path}: {line}")
    return value


def read_figures(path):
    """The `name = value` lines of one run's post.log, every line but blank ones being one."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}")
    figures = {}
    for line in filter(None, map(str.strip, text.splitlines())):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) in figures:
            raise SweepError(f"{path}: unread line {line!r}")
        figures[match.group(1)] = figure_value(path, line, match)
    if not figures:
        raise SweepError(f"{path}: no figures")
    return figures


def read_printed(path, names):
    """Figures NAMES from the `name = value` lines of an ngspice log, each exactly once, among its
    other lines."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}")
    figures = {}
    for line in map(str.strip, text.splitlines()):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in figures:
            raise SweepError(f"{path}: {match.group(1)} printed twice")
        figures[match.group(1)] = figure_value(path, line, match)
    return figures


def read_samples(runs, corner, count, names, log="post.log", reader=None):
    """Figures NAMES of samples 1 to COUNT. signoff sim runs sample N in RUNS/CORNER_sample_N, where
    run.log is ngspice's log and post.log holds the figures the bench's post step printed."""
    found = sorted(path.name for path in runs.glob(f"{corner}_sample_*"))
    expected = sorted(f"{corner}_sample_{number}" for number in range(1, count + 1))
    if found != expected:
        raise SweepError(f"{runs}: {len(found)} sample folders, not samples 1 to {count}")
    samples = {}
    for number in range(1, count + 1):
        path = runs / f"{corner}_sample_{number}" / log
        figures = reader(path, names) if reader else read_figures(path)
        missing = [name for name in names if name not in figures]
        if missing:
            raise SweepError(f"sample {number}: no {', '.join(missing)}")
        samples[number] = {name: figures[name] for name in names}
    return samples


def smallest(samples, name):
    """Number of the sample with the smallest figure NAME, the first of equals."""
    return min(samples, key=lambda number: (samples[number][name], number))


def sample_netlist(run):
    """What the samples of a mismatch run simulated for the ota, 'core extracted' or 'schematic', from
    the cells that signoff wrote beside them."""
    try:
        netlist = simulated(run, "dcgain")
    except MeasureError as error:
        raise SweepError(str(error)) from None
    if netlist is None:
        raise SweepError(f"{run}: no sample names its netlist")
    return netlist


def dcgain_lines(samples, printed):
    """Smallest gain and its sample's output common mode, checked against the min..max(sigma) of
    the gain that signoff sim PRINTED, then a line for each sample."""
    worst = smallest(samples, "gain_db")
    low = samples[worst]
    gains = [sample["gain_db"] for sample in samples.values()]
    if len(printed) != 3 or not math.isclose(low["gain_db"], printed[0], rel_tol=1e-4) \
            or not math.isclose(max(gains), printed[1], rel_tol=1e-4):
        raise SweepError(f"the sample folders' gains {low['gain_db']:.5g} to {max(gains):.5g} dB are not "
                         f"the {'..'.join(f'{v:.5g}' for v in printed[:2]) or 'missing'} dB that signoff sim printed")
    _, bound = limit("dc_gain")
    lines = [f"Smallest gain {low['gain_db']:.2f} dB in sample {worst} (row dc_gain, at least {bound:g} dB); its output "
             f"common mode {low['vocm_plus_v']:.4f} V at +0.4 V and {low['vocm_minus_v']:.4f} V at -0.4 V "
             f"differential output. Gain over the samples {low['gain_db']:.2f} to {max(gains):.2f} dB, "
             f"sigma {printed[2]:.2f} dB.", "",
             "| sample | gain_db | vocm_plus_v (V) | vocm_minus_v (V) |", "|---|---|---|---|"]
    lines += [f"| {number} | {sample['gain_db']:.3f} | {sample['vocm_plus_v']:.4f} | {sample['vocm_minus_v']:.4f} |"
              for number, sample in samples.items()]
    return lines, low["gain_db"] >= bound


def dcgain_summary(corner, config, netlist, samples, problems, seconds):
    """One row of the record's table: the smallest gain, its sample, the spread and the status. A
    corner with problems is failed unless its samples already miss the row."""
    _, bound = limit("dc_gain")
    if samples is None:
        return f"| {corner} | {config} | {netlist or 'unread'} | none read | | | {seconds:.0f} s | failed |"
    worst = smallest(samples, "gain_db")
    gains = [sample["gain_db"] for sample in samples.values()]
    status = "missed" if min(gains) < bound else "failed" if problems else "met"
    return (f"| {corner} | {config} | {netlist or 'unread'} | {min(gains):.2f} (sample {worst}) | {max(gains):.2f} | "
            f"{max(gains) - min(gains):.2f} | {seconds:.0f} s | {status} |")


def dcgain_corner(corner, config):
    """One corner's mismatch run on the extracted core: its summary row, its section of the record,
    whether every sample holds the row, and the problems."""
    runs = DCGAIN_OUT / corner / "spec" / "dcgain"
    # a run that stops early must not leave an earlier run's samples to be read
    shutil.rmtree(DCGAIN_OUT / corner, ignore_errors=True)
    options = ("--samples", str(DCGAIN_SAMPLES), "-j", str(DCGAIN_WORKERS), "--out", str(DCGAIN_OUT / corner))
    figures, problems, seconds = simulate(config, "dcgain", corner, *options, spread=True, schematic=False)
    command = " ".join(command_line(config, "dcgain", corner, *options, schematic=False))
    lines = [f"## {corner}", "", f"`{command}`, {seconds:.0f} s. Each sample's figures are read from its post.log "
             f"and its netlist from its cells.spice, under {runs}.", ""]
    samples, netlist, passed = None, None, False
    try:
        samples = read_samples(runs, corner, DCGAIN_SAMPLES, DCGAIN_NAMES)
        netlist = sample_netlist(DCGAIN_OUT / corner)
        if netlist != "core extracted":
            problems.append(f"the samples ran on the {netlist}, not the extracted core")
        table, passed = dcgain_lines(samples, figures.get("gain_db", []))
        lines += table
    except SweepError as error:
        problems.append(str(error))
    lines += ["", f"Problems at {corner}: {'; '.join(problems) or 'none'}.", ""]
    return dcgain_summary(corner, config, netlist, samples, problems, seconds), lines, passed, problems


def dcgain30(report):
    began = stamp()
    start = time.monotonic()
    _, bound = limit("dc_gain")
    results = [dcgain_corner(corner, config) for corner, config in DCGAIN_CORNERS]
    corners = ", ".join(corner for corner, _ in DCGAIN_CORNERS)
    lines = ["# DC gain under mismatch", "",
             f"Run by `make dcgain30`, started {began}, {minutes(time.monotonic() - start)} in all. "
             f"Fixed-seed mismatch, {DCGAIN_SAMPLES} samples at each of {corners}, one corner after another "
             f"with {DCGAIN_WORKERS} samples at once. The ota is simulated as Magic extracts it, with capacitance "
             f"only, as the row dc_gain judges it, and the other blocks as schematics. ff_hot is a corner of "
             f"{BITCO}, the others are crossings of {CROSSINGS}; both give the dcgain bench the same deck. Every "
             f"sample must hold the row dc_gain (at least {bound:g} dB).", "",
             "| corner | configuration | ota netlist | smallest gain (dB) | largest gain (dB) | spread (dB) | "
             "time | row |", "|---|---|---|---|---|---|---|---|"]
    lines += [summary for summary, _, _, _ in results] + [""]
    for _, section, _, _ in results:
        lines += section
    Path(report).write_text("\n".join(lines).rstrip("\n") + "\n")
    return all(passed and not problems for _, _, passed, problems in results)


def main(argv):
    sweeps = {"crossings": crossings, "offset200": offset200, "dcgain30": dcgain30}
    if len(argv) != 3 or argv[1] not in sweeps:
        print(f"usage: python3 -m measure.sweeps {{{','.join(sweeps)}}} REPORT", file=sys.stderr)
        return 2
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    passed = sweeps[argv[1]](argv[2])
    print(Path(argv[2]).read_text())
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
