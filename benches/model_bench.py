#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_bench.py : model parameters, linearity and agreement at one corner
# -----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_measure import (linearity_pct, log_currents, read_periods,  # noqa: E402
                           read_values, worst_period_error_pct)

ROOT = Path.cwd()
BLOCKS = ROOT / "benches" / "model"

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# Linearity currents and the agreement point
LOW_A = 300e-12
HIGH_A = 5e-9
POINTS = 13
AGREEMENT_A = 1e-9

# Maximum step of the transistor pixel's run. The other whole-pixel benches
# use 2 ns, but on this run's long quiet ramps 20 ns moved the period at typ
# by 0.17 ns in 8.06 us and halved the run (model record, section 3).
# MODEL_PIXEL_STEP overrides it for such a comparison.
PIXEL_STEP = os.environ.get("MODEL_PIXEL_STEP", "20n")

_FAILED = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b|^\s*error:|"
                     r"meas\S*\s+\w+\s+\S+.*failed!|no such vector|Unable to open", re.I | re.M)


# A deck's .include line, and a probe of a net inside the drawn pixel
_INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.I)
_INNER = re.compile(r"\bxdut\.([A-Za-z_]\w*(?:\.[A-Za-z_]\w*)+)")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Simulations
# -----------------------------------------------------------------------------
def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the sign-off command sets it")
    return value


def spice_init(folder):
    """ngspice start-up file of the run folder: one thread, the kit's OSDI models."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = sorted((pdk / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise BenchError("no OSDI models under the kit")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def inline(path):
    """A deck's text with each .include replaced by the file it names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no such deck: {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = _INCLUDE.match(line)
        lines += inline(path.parent / match[1]).splitlines() if match else [line]
    return "\n".join(lines) + "\n"


def extracted_names(text):
    """Probes of the pixel's inner nets in the extracted netlist's flat names.

    The pixel is one drawn cell, so xdut.xrcm.xslice0.b is the node
    xdut.xrcm_xslice0_b; signoff renames plain decks so, and this bench runs
    ngspice itself. A net of the pixel's own level (xdut.spike) is kept.
    """
    return _INNER.sub(lambda match: "xdut." + match[1].replace(".", "_"), text)


def simulate(folder, name, body, parameters, names, header=None, netlist=None):
    """One ngspice run of a deck body with the corner's header and cells."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    stdcells = pdk / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    folder = Path(folder).resolve()
    header = Path(header or environment_value("SIGNOFF_HEADER")).read_text()
    netlist = Path(netlist or environment_value("SIGNOFF_NETLIST")).resolve()

    deck = folder / f"{name}.sp"
    lines = [f"* {name} : pixel block run", header.rstrip(),
             f'.include "{netlist}"', f'.include "{stdcells}"']
    lines += [f".param {key} = {value}" for key, value in parameters.items()]
    lines += [extracted_names(inline(body)).rstrip(), ".end"]
    deck.write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = _FAILED.search(log)
    if done.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit code {done.returncode}"
        raise BenchError(f"{name}: {reason} (see {folder / name}.log)")
    try:
        return read_values(log, names)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def model_periods(folder, parameters, currents):
    """The model's period at each current, from Icarus."""
    (folder / "currents.txt").write_text("".join(f"{current:.6e}\n" for current in currents))
    binary = folder / "rates.vvp"
    sources = [ROOT / "model/toktally_model.sv", ROOT / "model/rates_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog: " + build.stderr.strip())
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}",
                           f"+currents={folder / 'currents.txt'}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / "rates.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout:
        raise BenchError("vvp: the rate bench failed (see rates.log)")
    try:
        periods = read_periods(done.stdout)
    except ValueError as error:
        raise BenchError(f"rates: {error}") from None
    if [round(current / 1e-12, 3) for current, _ in periods] != [round(c / 1e-12, 3) for c in currents]:
        raise BenchError("rates: the bench's currents differ from those asked for")
    return [period for _, period in periods]


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def main():
    folder = Path(environment_value("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    vc = float(environment_value("SIGNOFF_VC"))

    # blocks
    # The offset bench's sweep, with no mismatch, gives the trip level.
    vref = float(environment_value("SIGNOFF_VREF"))
    trip = vref + simulate(folder, "trip", ROOT / "benches/offset.sp", {}, ["offset_mv"])["offset_mv"] / 1e3
    dead = simulate(folder, "dead", BLOCKS / "dead.sp", {"vtrip": trip},
                    ["dead_300pa_ns", "dead_1na_ns", "dead_5na_ns", "reset_ns", "ramp_5na_ns"])
    leak = simulate(folder, "leak", BLOCKS / "leak.sp", {"vtrip": trip}, ["leak_pa", "run_na"])
    powerdown = simulate(folder, "powerdown", BLOCKS / "powerdown.sp", {}, ["powerdown_na"])
    wake = simulate(folder, "wake", ROOT / "benches/wake.sp", {}, ["time_ns", "node_error_mv"])
    noise = simulate(folder, "noise", BLOCKS / "noise.sp", {"vtrip": trip}, ["noise_uv"])

    # parameters
    # The charge is what the 5 nA current, less the leakage, took from the
    # node over a whole ramp from the reset release to the trip level.
    charge_fc = (HIGH_A - leak["leak_pa"] * 1e-12) * dead["ramp_5na_ns"] * 1e-9 * 1e15
    parameters = {
        "charge_fc": charge_fc,
        "vc_v": vc,
        "trip_v": trip,
        "leak_pa": leak["leak_pa"],
        "dead_300pa_ns": dead["dead_300pa_ns"],
        "dead_1na_ns": dead["dead_1na_ns"],
        "dead_5na_ns": dead["dead_5na_ns"],
        "reset_ns": dead["reset_ns"],
        "wake_ns": wake["time_ns"],
        "run_na": leak["run_na"],
        "powerdown_na": powerdown["powerdown_na"],
    }
    parameter_file = folder / "model_params.txt"
    parameter_file.write_text("".join(f"{name} {value:.6g}\n" for name, value in parameters.items()))

    # model over the linearity currents and at the agreement point
    currents = log_currents(LOW_A, HIGH_A, POINTS)
    periods_ns = model_periods(folder, parameter_file, currents + [AGREEMENT_A])
    rates = [1e9 / period for period in periods_ns[:POINTS]]
    linearity, fitted = linearity_pct(currents, rates)
    with open(folder / "rates.csv", "w") as table:
        table.write("current_a,rate_hz,fit_hz\n")
        for current, rate, fit in zip(currents, rates, fitted):
            table.write(f"{current:.6e},{rate:.6f},{fit:.6f}\n")
    model_period_ns = periods_ns[POINTS]

    # transistor pixel at the agreement point, two whole periods
    end_s = 400e-9 + 2.2 * model_period_ns * 1e-9
    pixel = simulate(folder, "period", BLOCKS / "period.sp",
                     {"vtrip": trip, "iph": AGREEMENT_A, "periods": 2, "t_end": f"{end_s:.4e}",
                      "t_step": PIXEL_STEP},
                     ["period1_ns", "period2_ns"])
    pixel_periods = [pixel["period1_ns"], pixel["period2_ns"]]
    error = worst_period_error_pct(model_period_ns, pixel_periods)

    # period noise, an estimate
    # The comparator's input noise and the reset's kT/C on the node's
    # capacitance, over the slope at the agreement point, against the shot
    # noise of the charge that one period collects.
    capacitance = charge_fc * 1e-15 / (vc - trip)
    temperature = float(environment_value("SIGNOFF_TEMP")) + 273.15
    ktc_uv = math.sqrt(BOLTZMANN * temperature / capacitance) * 1e6
    node_uv = math.hypot(noise["noise_uv"], ktc_uv)
    slope = (AGREEMENT_A - leak["leak_pa"] * 1e-12) / capacitance
    period_noise_ns = node_uv * 1e-6 / slope * 1e9
    period_noise_pct = 100 * period_noise_ns / model_period_ns
    shot_noise_pct = 100 * math.sqrt(ELECTRON / (charge_fc * 1e-15))

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"capacitance_ff = {capacitance * 1e15:.4g}")
    print(f"noise_uv = {noise['noise_uv']:.4g}")
    print(f"ktc_uv = {ktc_uv:.4g}")
    print(f"period_noise_ns = {period_noise_ns:.4g}")
    print(f"period_noise_pct = {period_noise_pct:.4g}")
    print(f"shot_noise_pct = {shot_noise_pct:.4g}")
    print(f"model_period_ns = {model_period_ns:.6g}")
    print(f"pixel_period1_ns = {pixel_periods[0]:.6g}")
    print(f"pixel_period2_ns = {pixel_periods[1]:.6g}")
    print(f"linearity_pct = {linearity:.4f}")
    print(f"period_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
