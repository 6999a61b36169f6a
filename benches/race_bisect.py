#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# race_bisect.py : mutex decision point of the mode race
# -----------------------------------------------------------------------------
import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/toktally.toml"
BENCH = "mode_race"
ALWAYS = ("errors", "moves", "runts", "spikes", "nominal_ns")
SPIKED = ("delay_ns", "phase_w_ns")
COARSE_NS = (-40, -30, -20, -10, -5, 0, 2, 5, 10)
EDGE_NAMES = {0: "gr falls", 1: "power_down rises"}


class RaceError(RuntimeError):
    pass


# Figures of one run
def read_figures(text, bench=BENCH):
    lines = [line for line in text.splitlines() if line.startswith(bench + " ") and ": " in line]
    if len(lines) != 1:
        raise RaceError(f"expected one result line of {bench}, found {len(lines)}")
    figures = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        name, _, value = item.partition("=")
        figures[name.strip()] = value.strip()
    return figures


def number(figures, name):
    if name not in figures:
        raise RaceError(f"figure {name} is missing")
    try:
        return float(figures[name])
    except ValueError:
        raise RaceError(f"figure {name} = {figures[name]!r} is not a number") from None


def judge(figures):
    values = {name: number(figures, name) for name in ALWAYS}
    if values["moves"] not in (0, 1):
        raise RaceError(f"the count moved by {values['moves']:g}, so the decision is undefined")
    if values["spikes"] > 0:
        values.update({name: number(figures, name) for name in SPIKED})
    return values


# One bench run
def simulate(corner, which, edge_ps, runs, signoff=("signoff",)):
    out = Path(runs) / f"{corner}_which{which}_{edge_ps}ps"
    command = [*signoff, "sim", CONFIG, BENCH, "-j", "1", "--corner", corner,
               "--at", f"edge={edge_ps}e-12", "--at", f"which={which}", "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-20:])
        raise RaceError(f"{' '.join(command)} exited with {done.returncode}\n{tail}")
    try:
        return judge(read_figures(done.stdout))
    except RaceError as error:
        raise RaceError(f"{' '.join(command)}: {error}") from None


# Search
def sweep(probe, edges, jobs, results):
    todo = [edge for edge in edges if edge not in results]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for edge, record in zip(todo, pool.map(probe, todo)):
            results[edge] = record
    return results


def bracket(results, low=None, high=None):
    edges = sorted(edge for edge in results
                   if (low is None or edge >= low) and (high is None or edge <= high))
    changes = [(a, b) for a, b in zip(edges, edges[1:])
               if results[a]["moves"] != results[b]["moves"]]
    if len(changes) != 1:
        span = f"{edges[0]} to {edges[-1]} ps" if edges else "no edges"
        raise RaceError(f"{len(changes)} decision changes from {span}, need exactly one")
    return changes[0]


def narrow(probe, low, high, results, tolerance_ps, jobs):
    low, high = bracket(results, low, high)
    while high - low > tolerance_ps:
        step = (high - low) / (jobs + 1)
        points = sorted({round(low + k * step) for k in range(1, jobs + 1)} - {low, high})
        if not points:
            break
        sweep(probe, points, jobs, results)
        low, high = bracket(results, low, high)
    return low, high


def find_decision(probe, coarse_ps, tolerance_ps, jobs):
    results = sweep(probe, coarse_ps, jobs, {})
    low, high = narrow(probe, None, None, results, tolerance_ps, jobs)
    return low, high, results


# Record
def side(edge_ps, record):
    spiked = record["spikes"] > 0
    return {
        "edge_ns": edge_ps / 1000,
        "moves": int(record["moves"]),
        "delay_ns": record["delay_ns"] if spiked else None,
        "phase_w_ns": record["phase_w_ns"] if spiked else None,
        "nominal_ns": record["nominal_ns"],
    }


def shown(value, digits):
    return "none" if value is None else f"{value:.{digits}f}"


def write_record(path, sweeps, tolerance_ps):
    lines = [f"Mode race decision points, bisected to {tolerance_ps} ps", ""]
    header = f"{'corner':<7} {'edge':<17} {'side':<6} {'edge_ns':>9} {'moves':>5} {'delay_ns':>8} {'phase_w_ns':>10} {'nominal_ns':>10}"
    lines += [header, "-" * len(header)]
    for entry in sweeps:
        for name in ("low", "high"):
            point = entry[name]
            lines.append(f"{entry['corner']:<7} {EDGE_NAMES[entry['which']]:<17} {name:<6} "
                         f"{point['edge_ns']:>9.3f} {point['moves']:>5} {shown(point['delay_ns'], 3):>8} "
                         f"{shown(point['phase_w_ns'], 2):>10} {point['nominal_ns']:>10.2f}")
    lines += ["", "Every run", ""]
    header = f"{'corner':<7} {'edge':<17} {'edge_ns':>9} {'errors':>6} {'moves':>5} {'runts':>5} {'delay_ns':>8} {'phase_w_ns':>10}"
    lines += [header, "-" * len(header)]
    for entry in sweeps:
        for edge_ps, record in sorted(entry["runs"].items()):
            lines.append(f"{entry['corner']:<7} {EDGE_NAMES[entry['which']]:<17} {edge_ps / 1000:>9.3f} "
                         f"{record['errors']:>6g} {record['moves']:>5g} {record['runts']:>5g} "
                         f"{shown(record.get('delay_ns'), 3):>8} {shown(record.get('phase_w_ns'), 2):>10}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    path.with_suffix(".json").write_text(json.dumps(sweeps, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bisect the mode race to the mutex decision point.")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    parser.add_argument("--which", nargs="+", type=int, default=[0, 1], choices=[0, 1])
    parser.add_argument("--edges-ns", nargs="+", type=float, default=list(COARSE_NS))
    parser.add_argument("--tolerance-ps", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--runs", default="build/work/race/bisect")
    parser.add_argument("--record", default="build/mode_race/decisions.txt")
    args = parser.parse_args(argv)
    if args.tolerance_ps < 1 or args.jobs < 1:
        parser.error("the tolerance and the jobs must be at least 1")

    coarse_ps = sorted({round(edge * 1000) for edge in args.edges_ns})
    sweeps = []
    try:
        for corner in args.corners:
            for which in args.which:
                def probe(edge_ps):
                    return simulate(corner, which, edge_ps, args.runs)
                low, high, results = find_decision(probe, coarse_ps, args.tolerance_ps, args.jobs)
                sweeps.append({"corner": corner, "which": which,
                               "low": side(low, results[low]), "high": side(high, results[high]),
                               "runs": results})
                print(f"{corner} {EDGE_NAMES[which]}: decision between {low / 1000:.3f} and {high / 1000:.3f} ns",
                      flush=True)
    except RaceError as error:
        print(f"race_bisect: {error}", file=sys.stderr)
        return 2

    record = Path(args.record)
    write_record(record, sweeps, args.tolerance_ps)
    print(f"record written to {record}")

    failed = [(entry["corner"], EDGE_NAMES[entry["which"]], edge_ps)
              for entry in sweeps for edge_ps, run in entry["runs"].items()
              if run["errors"] != 0 or run["runts"] != 0]
    for corner, name, edge_ps in failed:
        print(f"race_bisect: count error or runt at {corner}, {name}, {edge_ps / 1000:.3f} ns", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
