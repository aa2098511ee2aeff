import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CROSSINGS = "sweeps/crossings.toml"
CROSSING_CORNERS = ["ss_cold", "ff_hot_low_supply", "ff_hot_passives_high", "ss_cold_passives_low",
                    "sf_hot_low_supply", "fs_cold_high_supply"]
CROSSING_BENCHES = ["margins", "loop", "settle", "wake", "pd"]
WORKERS = 4
RUN_LINE = re.compile(r"^(\w+) ([^:]+): (.*)$")
SPREAD = re.compile(r"^(\S+?)\.\.(\S+)\(sigma (\S+)\)$")  # min..max(sigma s) of a mismatch run


def parse_run(stdout, bench):
    """Figures of one bench from signoff sim's output, and the items that could not be read."""
    figures, problems = {}, []
    for line in stdout.splitlines():
        match = RUN_LINE.match(line)
        if not match or match.group(1) != bench:
            continue
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            spread = SPREAD.match(value)
            try:
                values = [float(v) for v in (spread.groups() if spread else [value])]
            except ValueError:
                problems.append(item)
                continue
            figures.setdefault(name, []).extend(values)
    if not figures:
        problems.append(f"no figures of {bench}")
    return figures, problems


def simulate(config, bench, corner, *options):
    """Figures printed by one signoff sim run, or the reason it gave none."""
    command = ["signoff", "sim", config, bench, "--corner", corner, *options]
    run = subprocess.run(command, capture_output=True, text=True)
    figures, problems = parse_run(run.stdout, bench)
    if run.returncode != 0:
        problems.append(f"exit {run.returncode}: {run.stdout.strip().splitlines()[-1:] or run.stderr.strip()}")
    return figures, problems


def bench_at_crossings(bench):
    # one bench's runs share a folder, so its corners go one after another
    return [simulate(CROSSINGS, bench, corner) for corner in CROSSING_CORNERS]


def crossings(report):
    jobs = [(bench, corner) for bench in CROSSING_BENCHES for corner in CROSSING_CORNERS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = [result for per_bench in pool.map(bench_at_crossings, CROSSING_BENCHES) for result in per_bench]
    lines = ["# Crossings", "", f"Schematic runs of `{CROSSINGS}` by `make crossings`, one per bench and corner.", "",
             "| bench | corner | figures | problems |", "|---|---|---|---|"]
    for (bench, corner), (figures, problems) in zip(jobs, results):
        shown = ", ".join(f"{name} {' '.join(f'{v:.4g}' for v in values)}" for name, values in figures.items())
        lines.append(f"| {bench} | {corner} | {shown} | {'; '.join(problems) or 'none'} |")
    Path(report).write_text("\n".join(lines) + "\n")
    return all(not problems for _, problems in results)


def offset200(report):
    figures, problems = simulate("signoff/bitco.toml", "offset", "tt", "--samples", "200")
    values = figures.get("vos_mv", [])
    lines = ["# Offset, 200 samples", "", "Schematic run of the `offset` bench at tt by `make offset200`.", ""]
    if len(values) == 3:
        low, high, sigma = values
        lines.append(f"Offset from {low:.3f} to {high:.3f} mV, sigma {sigma:.3f} mV of 200 samples (limit 3 mV).")
    else:
        problems.append("no sigma in the run's output")
    lines.append(f"Problems: {'; '.join(problems) or 'none'}.")
    Path(report).write_text("\n".join(lines) + "\n")
    return not problems and values[2] <= 3


def main(argv):
    sweeps = {"crossings": crossings, "offset200": offset200}
    if len(argv) != 3 or argv[1] not in sweeps:
        print("usage: python3 -m measure.sweeps {crossings,offset200} REPORT", file=sys.stderr)
        return 2
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    passed = sweeps[argv[1]](argv[2])
    print(Path(argv[2]).read_text())
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
