#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# pixel_rates.py : transistor pixel's rates at the linearity currents
# -----------------------------------------------------------------------------
import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_bench import BLOCKS, PIXEL_STEP, BenchError, simulate, spice_init  # noqa: E402
from model_measure import linearity_pct  # noqa: E402


def read_model(folder):
    parameters = {}
    for line in (folder / "model_params.txt").read_text().splitlines():
        name, value = line.split()
        parameters[name] = float(value)
    with open(folder / "rates.csv") as table:
        rows = list(csv.DictReader(table))
    if len(rows) != 13:
        raise BenchError(f"{folder / 'rates.csv'}: {len(rows)} rows, not 13")
    return parameters, [float(row["current_a"]) for row in rows], [float(row["rate_hz"]) for row in rows]


def pixel_period(folder, index, current, parameters, step):
    """One whole period of the transistor pixel at one current, in ns."""
    run = folder / f"current{index:02d}"
    run.mkdir(parents=True, exist_ok=True)
    spice_init(run)
    model_ns = 1e9 / parameters["rate_hz"]
    values = simulate(run, "period", BLOCKS / "period.sp",
                      {"vtrip": parameters["trip_v"], "iph": f"{current:.6e}", "periods": 1,
                       "t_end": f"{400e-9 + 1.3 * model_ns * 1e-9:.4e}", "t_step": step},
                      ["period1_ns"], header=folder / "header.spice", netlist=folder / "cells.spice")
    return values["period1_ns"]


def main():
    parser = argparse.ArgumentParser(description="transistor pixel rates at the linearity currents")
    parser.add_argument("model_run", type=Path, help="a model bench's run folder (header, cells, parameters, rates)")
    parser.add_argument("--out", type=Path, required=True, help="folder for the runs and pixel_rates.csv")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--step", default=PIXEL_STEP, help="maximum step of the transient")
    arguments = parser.parse_args()

    parameters, currents, model_rates = read_model(arguments.model_run)
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        (arguments.out / name).write_text((arguments.model_run / name).read_text())

    def one(index):
        return pixel_period(arguments.out, index, currents[index],
                            dict(parameters, rate_hz=model_rates[index]), arguments.step)

    with ThreadPoolExecutor(arguments.jobs) as pool:
        periods = list(pool.map(one, range(len(currents))))
    pixel_rates = [1e9 / period for period in periods]

    pixel_figure, pixel_fit = linearity_pct(currents, pixel_rates)
    model_figure, _ = linearity_pct(currents, model_rates)
    with open(arguments.out / "pixel_rates.csv", "w") as table:
        table.write("current_a,pixel_rate_hz,pixel_fit_hz,model_rate_hz,model_error_pct\n")
        for current, pixel, fit, model in zip(currents, pixel_rates, pixel_fit, model_rates):
            table.write(f"{current:.6e},{pixel:.6f},{fit:.6f},{model:.6f},{100 * (model - pixel) / pixel:.4f}\n")

    print(f"{'current (nA)':>12} {'pixel (kHz)':>12} {'model (kHz)':>12} {'model error (%)':>16}")
    for current, pixel, model in zip(currents, pixel_rates, model_rates):
        print(f"{current * 1e9:12.4f} {pixel / 1e3:12.4f} {model / 1e3:12.4f} {100 * (model - pixel) / pixel:16.3f}")
    print(f"pixel_linearity_pct = {pixel_figure:.4f}")
    print(f"model_linearity_pct = {model_figure:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"pixel rates: {error}", file=sys.stderr)
        sys.exit(1)
