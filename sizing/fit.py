# Transregional model fit of the stack sweeps

import csv
import json
import math
import os
import sys

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMPERATURE_C = 25.0
THERMAL_VOLTAGE = BOLTZMANN * (TEMPERATURE_C + 273.15) / CHARGE

DEVICES = ("nmos", "pmos")
DEPTHS = (1, 2, 3)
WIDTH_UM = 1.0
SWEEP_START = 0.15
SWEEP_STEP = 0.01
SWEEP_POINTS = 106
BOUND = 0.10

NOMINAL_SUPPLY = 1.2
SUPPLY_GRID = 0.01
NEAR_THRESHOLD_HALF_WIDTH = 0.15
STRONG_INVERSION = (0.70, 1.20)


class SweepError(ValueError):
    pass


# Read one sweep
def read_sweep(path):
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such sweep file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0]] != ["vdd_v", "current_a"]:
        raise SweepError(f"{path}: header must be vdd_v,current_a")
    voltages = []
    currents = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise SweepError(f"{path}: line {number} has {len(row)} columns, not 2")
        try:
            vdd = float(row[0])
            current = float(row[1])
        except ValueError:
            raise SweepError(f"{path}: line {number} is not numeric: {','.join(row)}") from None
        if not (math.isfinite(vdd) and math.isfinite(current)) or current <= 0:
            raise SweepError(f"{path}: line {number} has no positive finite current: {','.join(row)}")
        voltages.append(vdd)
        currents.append(current)
    if len(voltages) != SWEEP_POINTS:
        raise SweepError(f"{path}: {len(voltages)} of {SWEEP_POINTS} points")
    expected = SWEEP_START + SWEEP_STEP * np.arange(SWEEP_POINTS)
    if np.max(np.abs(np.array(voltages) - expected)) > 1e-6:
        raise SweepError(f"{path}: supply points are off the {SWEEP_STEP} V grid from {SWEEP_START} V")
    return np.array(voltages), np.array(currents)


# Read the thresholds
def read_thresholds(path):
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such threshold file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or "device" not in reader.fieldnames or "vt_v" not in reader.fieldnames:
            raise SweepError(f"{path}: needs columns device and vt_v")
        thresholds = {}
        for row in reader:
            try:
                value = float(row["vt_v"])
            except (TypeError, ValueError):
                raise SweepError(f"{path}: VT of {row['device']} is not numeric: {row['vt_v']}") from None
            if not 0.0 < value < NOMINAL_SUPPLY:
                raise SweepError(f"{path}: VT of {row['device']} is {value} V")
            thresholds[row["device"]] = value
    for device in DEVICES:
        if device not in thresholds:
            raise SweepError(f"{path}: no VT for {device}")
    return thresholds


def relative_errors(simulated, fitted):
    simulated = np.asarray(simulated, dtype=float)
    return np.abs(np.asarray(fitted, dtype=float) - simulated) / simulated


def worst_point(voltages, errors):
    if len(voltages) == 0 or len(voltages) != len(errors):
        raise ValueError("worst point needs equal, non-empty lists")
    index = max(range(len(errors)), key=lambda position: errors[position])
    return float(voltages[index]), float(errors[index])


def misses(voltages, errors, bound=BOUND):
    if len(voltages) != len(errors):
        raise ValueError("misses needs equal lists")
    return [(float(vdd), float(error)) for vdd, error in zip(voltages, errors) if not error <= bound]


# Equation 2 of Low voltage Dual Mode Logic: model analysis and parameter
# extraction, section 3.1
def model(overdrive, i0, alpha, n, width=WIDTH_UM):
    return i0 * width * np.exp((overdrive - alpha * overdrive**2) / (n * THERMAL_VOLTAGE))


# Choose the near-threshold supply
#
# The NMOS VT is rounded up to the sweep grid. The quotient is rounded to six
# places first, so that a VT that sits on the grid is not pushed up a step by
# floating-point noise.
def near_threshold_supply(vt):
    return round(math.ceil(round(vt / SUPPLY_GRID, 6)) * SUPPLY_GRID, 6)


def near_threshold_window(supply):
    return (round(supply - NEAR_THRESHOLD_HALF_WIDTH, 6), round(supply + NEAR_THRESHOLD_HALF_WIDTH, 6))


# Fit equation 2 in log current over one window
def fit_window(voltages, currents, vt, low, high):
    inside = (voltages > low - 1e-9) & (voltages < high + 1e-9)
    if np.count_nonzero(inside) < 4:
        raise SweepError(f"window {low} V to {high} V holds fewer than 4 points")
    vdd = voltages[inside]
    current = currents[inside]
    overdrive = vdd - vt
    logged = np.log(current)

    # Start from a polynomial fit of the log data
    quadratic, slope, offset = np.polyfit(overdrive, logged, 2)
    start = [offset, -quadratic / slope, 1.0 / (slope * THERMAL_VOLTAGE)]

    def residual(parameters):
        log_i0, alpha, n = parameters
        return log_i0 + np.log(WIDTH_UM) + (overdrive - alpha * overdrive**2) / (n * THERMAL_VOLTAGE) - logged

    solution = least_squares(residual, start, method="lm", xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not solution.success:
        raise SweepError(f"fit over {low} V to {high} V did not converge: {solution.message}")
    log_i0, alpha, n = solution.x
    i0 = math.exp(log_i0)
    errors = relative_errors(current, model(overdrive, i0, alpha, n))
    worst_vdd, worst_error = worst_point(vdd, errors)
    return {
        "low_v": round(float(low), 6),
        "high_v": round(float(high), 6),
        "points": int(len(vdd)),
        "i0_a_per_um": i0,
        "alpha_per_v": float(alpha),
        "n": float(n),
        "worst_error": worst_error,
        "worst_vdd_v": round(worst_vdd, 6),
        "misses": [[round(v, 6), e] for v, e in misses(vdd, errors)],
    }


# Width ratio of equation 3, from section 3.2 of the same paper
#
# Every stack of one device type shares its VT, so VDT is the same on both
# sides.
def width_ratio(single, stacked, vdd, vt):
    overdrive = vdd - vt
    exponent = (overdrive - single["alpha_per_v"] * overdrive**2) / (single["n"] * THERMAL_VOLTAGE) \
        - (overdrive - stacked["alpha_per_v"] * overdrive**2) / (stacked["n"] * THERMAL_VOLTAGE)
    return single["i0_a_per_um"] / stacked["i0_a_per_um"] * math.exp(exponent)


# Ratio of simulated currents at equal width, read off the sweep grid
def simulated_ratio(single, stacked, vdd):
    voltages, currents = single
    index = int(np.argmin(np.abs(voltages - vdd)))
    if abs(voltages[index] - vdd) > 1e-6:
        raise SweepError(f"{vdd} V is not a sweep point")
    return float(currents[index] / stacked[1][index])


# Read the window misses listed in signoff/pending
#
# A row study:sizing/fit:STACK/WINDOW (for example nmos_2/near_threshold)
# marks a window whose misses are known and written down.
def listed_misses(path):
    if not os.path.exists(path):
        raise SweepError(f"cannot read {path}")
    listed = set()
    with open(path) as handle:
        for line in handle:
            if line.startswith("study:sizing/fit:"):
                listed.add(line.split()[0][len("study:sizing/fit:"):])
    return listed


# Judge one window from its miss count and whether it is listed
def window_verdict(miss_count, listed):
    if miss_count and listed:
        return "listed miss"
    if miss_count:
        return "FAILED"
    if listed:
        return "FAILED, listed as a miss but fits"
    return "ok"


def report_window(name, label, fit):
    print(f"fit: {name:7s} {label:16s} {fit['low_v']:.2f} V to {fit['high_v']:.2f} V  "
          f"I0 {fit['i0_a_per_um']:.4e} A/um  alpha {fit['alpha_per_v']:.4f} /V  n {fit['n']:.4f}  "
          f"worst {100 * fit['worst_error']:.2f}% at {fit['worst_vdd_v']:.2f} V")
    for vdd, error in fit["misses"]:
        print(f"fit: {name:7s} {label:16s} miss at {vdd:.2f} V: {100 * error:.2f}%")


def main(arguments):
    if len(arguments) != 1:
        print("usage: fit.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]

    # Clear the last results, so that a failed run leaves none behind
    for stale in ("fits.json", "ratios.csv"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))

    # Read the inputs
    thresholds = read_thresholds(os.path.join(folder, "vt.csv"))
    sweeps = {}
    for device in DEVICES:
        for depth in DEPTHS:
            name = f"{device}_{depth}"
            sweeps[name] = read_sweep(os.path.join(folder, f"sweep_{name}.csv"))
    print(f"fit: VT nmos {thresholds['nmos']:.4f} V, pmos {thresholds['pmos']:.4f} V, "
          f"vT {1000 * THERMAL_VOLTAGE:.3f} mV at {TEMPERATURE_C:.0f} C")

    # Choose the near-threshold supply and window
    supply = near_threshold_supply(thresholds["nmos"])
    window = near_threshold_window(supply)
    if window[0] < SWEEP_START:
        raise SweepError(f"near-threshold window starts at {window[0]} V, below the sweep")
    print(f"fit: near-threshold supply {supply:.2f} V (NMOS VT rounded up to {1000 * SUPPLY_GRID:.0f} mV), "
          f"window {window[0]:.2f} V to {window[1]:.2f} V")
    windows = {"near_threshold": window, "strong_inversion": STRONG_INVERSION}

    # Fit every stack in both windows and over the whole sweep
    pending = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff", "pending")
    listed = listed_misses(pending)
    fits = {}
    failed = 0
    for name, (voltages, currents) in sweeps.items():
        vt = thresholds[name.split("_")[0]]
        fits[name] = {}
        for label, (low, high) in windows.items():
            fit = fit_window(voltages, currents, vt, low, high)
            report_window(name, label, fit)
            verdict = window_verdict(len(fit["misses"]), f"{name}/{label}" in listed)
            fit["verdict"] = verdict
            if verdict.startswith("FAILED"):
                print(f"fit: {name:7s} {label:16s} {verdict}")
                failed += 1
            elif verdict == "listed miss":
                print(f"fit: {name:7s} {label:16s} misses listed in signoff/pending")
            fits[name][label] = fit
        whole = fit_window(voltages, currents, vt, SWEEP_START, float(voltages[-1]))
        fits[name]["whole"] = whole
        print(f"fit: {name:7s} whole sweep (result only) worst {100 * whole['worst_error']:.2f}% "
              f"at {whole['worst_vdd_v']:.2f} V, {len(whole['misses'])} of {whole['points']} points past "
              f"{100 * BOUND:.0f}%")

    # Derive the stack width ratios
    supplies = {"1p2": (NOMINAL_SUPPLY, "strong_inversion"), "nt": (supply, "near_threshold")}
    ratios = {}
    current_ratios = {}
    rows = []
    for device in DEVICES:
        vt = thresholds[device]
        ratios[device] = {}
        for depth in DEPTHS[1:]:
            for key, (vdd, label) in supplies.items():
                single = fits[f"{device}_1"][label]
                stacked = fits[f"{device}_{depth}"][label]
                ratio = width_ratio(single, stacked, vdd, vt)
                ratios[device][f"stack{depth}_{key}"] = ratio
                simulated = simulated_ratio(sweeps[f"{device}_1"], sweeps[f"{device}_{depth}"], vdd)
                current_ratios.setdefault(device, {})[f"stack{depth}_{key}"] = simulated
                rows.append([device, depth, f"{vdd:.2f}", key, f"{ratio:.6f}"])
                print(f"fit: {device} {depth}-stack at {vdd:.2f} V ({label}) W'/W = {ratio:.4f}, "
                      f"simulated current ratio at {WIDTH_UM:g} um {simulated:.4f}")

    # Write the results
    result = {
        "run": "make sizing",
        "temperature_c": TEMPERATURE_C,
        "thermal_voltage_v": THERMAL_VOLTAGE,
        "width_um": WIDTH_UM,
        "bound": BOUND,
        "thresholds_v": thresholds,
        "near_threshold_v": supply,
        "windows_v": {label: list(pair) for label, pair in windows.items()},
        "fits": fits,
        "ratios": ratios,
        "current_ratios": current_ratios,
        "window_misses": failed,
    }
    with open(os.path.join(folder, "fits.json"), "w") as handle:
        json.dump(result, handle, indent=2)
        handle.write("\n")
    with open(os.path.join(folder, "ratios.csv"), "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["device", "depth", "supply_v", "supply", "ratio"])
        writer.writerows(rows)
    print(f"fit: wrote {os.path.join(folder, 'fits.json')} and ratios.csv")

    if failed:
        print(f"fit: FAILED, {failed} windows with points past {100 * BOUND:.0f}% and no listed miss, "
              "or listed and fitting")
        return 1
    print(f"fit: every window point within {100 * BOUND:.0f}% or a listed miss")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SweepError as error:
        print(f"fit: {error}", file=sys.stderr)
        sys.exit(1)
