# Sizing results writer

import csv
import json
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402

RUN = "`make sizing`"
LABELS = {"near_threshold": "near-threshold", "strong_inversion": "strong inversion", "whole": "whole sweep"}
SUPPLY_KEYS = {"1p2": "strong_inversion", "nt": "near_threshold"}


def read_checks(path):
    if not os.path.isfile(path):
        raise fit.SweepError(f"{path}: no ratio check results")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 8:
        raise fit.SweepError(f"{path}: {len(rows)} of 8 ratio checks")
    checks = {}
    for row in rows:
        try:
            checks[(row["device"], int(row["depth"]), row["supply"])] = {
                "supply_v": float(row["supply_v"]),
                "direct": float(row["direct_ratio"]),
                "fitted": float(row["fitted_ratio"]),
                "difference": float(row["difference"]),
                "result": row["result"],
            }
        except (KeyError, TypeError, ValueError):
            raise fit.SweepError(f"{path}: garbled row {row}") from None
    return checks


# Drop a leading heading that repeats the section's own
def without_heading(text, title):
    lines = text.strip().splitlines()
    if lines and lines[0].lstrip("#").strip().lower() == title.lower() and lines[0].startswith("#"):
        lines = lines[1:]
    return "\n".join(lines).strip()


def percent(value):
    return f"{100 * value:.2f}%"


# Write results.md
def results_text(fits, checks, logical_effort, single=None):
    thresholds = fits["thresholds_v"]
    supply = fits["near_threshold_v"]
    low, high = fits["windows_v"]["near_threshold"]
    strong_low, strong_high = fits["windows_v"]["strong_inversion"]
    bound = percent(fits["bound"]).replace(".00", "")
    lines = []
    add = lines.append

    add("# Stack sizing")
    add("")
    add("The sizing step gives the width of every device of a 2-stack or 3-stack of SG13G2 low-voltage "
        "devices that carries the on-current of one device. The transregional model of Low voltage Dual Mode "
        "Logic: model analysis and parameter extraction, section 3.1 (equation 2), "
        "`Ion = I0 W exp((VDT - alpha VDT^2)/(n vT))` with `VDT = VDD - VT`, is fitted to simulated stack "
        "currents, and the width ratio W'/W follows from the equal-current equation of section 3.2 "
        "(equation 3). You can read the ratios from `sizing/widths.tcl`. Every figure on this page is from "
        f"{RUN}, which reruns the simulations and fails when this page or `widths.tcl` changes.")
    add("")

    add("## Set-up")
    add("")
    add("Each stack is simulated in ngspice with the PDK's `sg13_lv_nmos` and `sg13_lv_pmos` subcircuits. "
        "The current is metered between the supply rail and the stack, so gate and bulk currents are left out.")
    add("")
    add("| Item | Value |")
    add("|---|---|")
    add("| Models | `cornerMOSlv.lib`, section `mos_tt` |")
    add(f"| Temperature | {fits['temperature_c']:.0f} C (vT = {1000 * fits['thermal_voltage_v']:.3f} mV) |")
    add(f"| Device | W = {fits['width_um']:g} um, L = 0.13 um, one finger (`ng=1`), every device of a stack alike |")
    add("| Supply sweep | 0.15 V to 1.20 V in 10 mV steps, 106 points |")
    add("| NMOS stack | top drain and every gate at VDD, bottom source and every bulk at 0 |")
    add("| PMOS stack | mirror image: top source and every bulk at VDD, every gate and the bottom drain at 0 |")
    add("")

    add("## Threshold voltage")
    add("")
    add("VT is the gate-source voltage at which one W = 1 um, L = 0.13 um device carries 100 nA per square "
        "(769.2 nA) at a drain-source voltage of 50 mV. It is extracted once per device type, and every stack "
        "of that type shares it.")
    add("")
    add("| Device | VT |")
    add("|---|---|")
    for device in fit.DEVICES:
        add(f"| {device.upper()} | {thresholds[device]:.4f} V |")
    add("")

    add("## Near-threshold supply")
    add("")
    add(f"The near-threshold supply is {supply:.2f} V, the NMOS VT rounded up to the 10 mV sweep grid, so "
        "both device types are at or just above threshold. Its fit window runs 150 mV either side of it "
        f"({low:.2f} V to {high:.2f} V), which puts the supply in the middle of the window, where the "
        "quadratic in log current fits best. The strong-inversion window runs from "
        f"{strong_low:.2f} V to {strong_high:.2f} V and gives the ratios at 1.2 V.")
    add("")

    add("## Model fits")
    add("")
    add("Equation 2 is fitted in log current with `scipy.optimize.least_squares`, with VT fixed. Every point "
        f"of each window must lie within {bound} of the simulated current. The error is |fit - simulation| "
        "over simulation.")
    add("")
    add("| Stack | Window | I0 (A/um) | alpha (1/V) | n | Worst error | At |")
    add("|---|---|---|---|---|---|---|")
    misses = []
    for name, windows in fits["fits"].items():
        for label in ("near_threshold", "strong_inversion"):
            result = windows[label]
            add(f"| `{name}` | {LABELS[label]} | {result['i0_a_per_um']:.3e} | {result['alpha_per_v']:.4f} | "
                f"{result['n']:.4f} | {percent(result['worst_error'])} | {result['worst_vdd_v']:.2f} V |")
            misses += [(name, label, vdd, error) for vdd, error in result["misses"]]
    add("")
    if misses:
        add(f"These window points miss {bound}, so the fit fails:")
        add("")
        add("| Stack | Window | VDD | Error |")
        add("|---|---|---|---|")
        for name, label, vdd, error in misses:
            add(f"| `{name}` | {LABELS[label]} | {vdd:.2f} V | {percent(error)} |")
    else:
        add(f"No point of either window misses {bound}.")
    add("")
    add("The same model fitted once over the whole sweep is shown below as a result, not a limit. With VT "
        "fixed, the log of equation 2 is a quadratic in VDD, and no quadratic follows the devices from "
        "0.15 V to 1.2 V, which is why the windows are fitted apart.")
    add("")
    add(f"| Stack | Worst error | At | Points past {bound} |")
    add("|---|---|---|---|")
    for name, windows in fits["fits"].items():
        whole = windows["whole"]
        add(f"| `{name}` | {percent(whole['worst_error'])} | {whole['worst_vdd_v']:.2f} V | "
            f"{len(whole['misses'])} of {whole['points']} |")
    add("")
    add("![Simulated currents and fits](fits.png)")
    add("")

    add("## Width ratios")
    add("")
    add("Equation 3 gives W'/W from the single-device and stack fits of the same window. Each ratio is "
        "checked by a direct ngspice search, a bisection of the stack width (16 steps from 1 um to 8 um) for "
        "the width at which the stack carries the current of one 1 um device at the same supply. Each stack "
        "device is split into as many fingers as the equation 3 ratio rounds to, so that its fingers stay "
        "near the reference's 1 um width. The two must agree within 15%, where the difference is the "
        "equation 3 ratio over the direct-search ratio, less one. The current ratio of the 1 um sweeps at "
        "that supply is listed beside them.")
    add("")
    add("| Device | Stack | VDD | Equation 3 | Current ratio at 1 um | Direct search | Difference | Check |")
    add("|---|---|---|---|---|---|---|---|")
    failures = []
    for device in fit.DEVICES:
        for depth in fit.DEPTHS[1:]:
            for key in SUPPLY_KEYS:
                check = checks[(device, depth, key)]
                name = f"stack{depth}_{key}"
                ratio = fits["ratios"][device][name]
                current = fits["current_ratios"][device][name]
                if check["result"] != "ok":
                    failures.append((device, depth, check, ratio, current))
                add(f"| {device.upper()} | {depth} | {check['supply_v']:.2f} V | {ratio:.3f} | {current:.3f} | "
                    f"{check['direct']:.3f} | {100 * check['difference']:+.1f}% | {check['result']} |")
    add("")
    if failures:
        worst_fit = max(abs(ratio / current - 1) for _, _, _, ratio, current in failures)
        names = [f"{device.upper()} {depth}-stack at {check['supply_v']:.2f} V" for device, depth, check, _, _ in failures]
        cases = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        listed = all(check["result"] == "listed miss" for _, _, check, _, _ in failures)
        verdict = ("Each of these is listed as a miss in `signoff/pending`, so `make sizing` reports it and "
                   "goes on. " if listed else "")
        add(f"Equation 3 and the direct search differ by more than 15% for the {cases}. {verdict}"
            f"In these cases equation 3 agrees with the current ratio of the 1 um sweeps within "
            f"{percent(worst_fit)}, so the fit is not the cause.")
    else:
        add("Every ratio agrees with its direct search within 15%.")
    add("")
    if single is not None:
        add("The same search with every stack device drawn as one wide finger is run beside it. Where it "
            "misses 15%, equation 3 does not hold for a device drawn that way, and the case is listed in "
            "`signoff/pending` with `/one_finger` after its key.")
        add("")
        add("| Device | Stack | VDD | Equation 3 | One wide finger | Difference | Check |")
        add("|---|---|---|---|---|---|---|")
        for device in fit.DEVICES:
            for depth in fit.DEPTHS[1:]:
                for key in SUPPLY_KEYS:
                    check = single[(device, depth, key)]
                    ratio = fits["ratios"][device][f"stack{depth}_{key}"]
                    add(f"| {device.upper()} | {depth} | {check['supply_v']:.2f} V | {ratio:.3f} | "
                        f"{check['direct']:.3f} | {100 * check['difference']:+.1f}% | {check['result']} |")
        add("")

    add("## Using the widths")
    add("")
    add("`sizing/widths.tcl` returns a dict. The `nmos` and `pmos` entries hold the equation 3 ratios, and the "
        "`direct` entry holds the direct-search ratios under the same keys. A key names the stack depth and "
        "the supply, `1p2` for 1.2 V and `nt` for the near-threshold supply, which is given as "
        "`near_threshold_v`. Multiply a ratio by the width of the single device whose current the stack must "
        "match. The ratios hold for a 1 um reference device. Draw a widened stack device as fingers no "
        "wider than the reference device, because the current per micron of `sg13_lv_nmos` follows the "
        "finger width. A single wide finger carries more current per micron than the reference (at 0.46 V "
        "a 2 um finger carries 2.78 uA/um against 2.27 uA/um at 1 um, a scratch run), so the ratio would "
        "overstate its width. For example:")
    add("")
    add("```tcl")
    add("set widths [source sizing/widths.tcl]")
    add("set footer [expr {0.74 * [dict get $widths nmos stack2_1p2]}]")
    add("```")
    add("")

    add("## Logical effort")
    add("")
    if logical_effort is None:
        add("The logical effort g and parasitic delay p of the Type A NOR3 and the Type B NAND3 are not "
            "computed yet. They will be included here from `build/sizing/logical_effort.md` once that file "
            "is written.")
    else:
        add(without_heading(logical_effort, "Logical effort"))
    add("")
    return "\n".join(lines)


# Write widths.tcl
def widths_text(fits, checks):
    def entries(values):
        return " ".join(f"stack{depth}_{key} {values(depth, key):.2f}"
                        for depth in fit.DEPTHS[1:] for key in SUPPLY_KEYS)

    lines = [
        "# Stack width ratios",
        "#",
        "# Written by sizing/report.py from make sizing. Each ratio is W'/W, the width of",
        "# every device of a 2-stack or 3-stack over the width of one device with the same",
        "# on-current, at 1.2 V (_1p2) and at the near-threshold supply (_nt). The nmos and",
        "# pmos entries come from equation 3 of the fitted transregional model, the direct",
        "# entries from the ngspice width search with fingers near the reference width.",
        "return [dict create \\",
    ]
    for device in fit.DEVICES:
        lines.append(f"    {device} {{{entries(lambda depth, key: fits['ratios'][device][f'stack{depth}_{key}'])}}} \\")
    direct = " ".join(
        f"{device} {{{entries(lambda depth, key: checks[(device, depth, key)]['direct'])}}}" for device in fit.DEVICES)
    lines.append(f"    direct {{{direct}}} \\")
    lines.append(f"    near_threshold_v {fits['near_threshold_v']:.2f}]")
    return "\n".join(lines) + "\n"


# Plot every stack with its fits
def plot(fits, folder, path):
    figure, axes = plt.subplots(len(fit.DEVICES), len(fit.DEPTHS), figsize=(12, 7), sharex=True)
    styles = {"near_threshold": ("tab:blue", "-"), "strong_inversion": ("tab:red", "-"), "whole": ("gray", ":")}
    for row, device in enumerate(fit.DEVICES):
        vt = fits["thresholds_v"][device]
        for column, depth in enumerate(fit.DEPTHS):
            name = f"{device}_{depth}"
            voltages, currents = fit.read_sweep(os.path.join(folder, f"sweep_{name}.csv"))
            axis = axes[row][column]
            axis.semilogy(voltages, currents, "k.", markersize=3, label="ngspice")
            for label, (colour, line) in styles.items():
                result = fits["fits"][name][label]
                span = np.linspace(result["low_v"], result["high_v"], 200)
                model = fit.model(span - vt, result["i0_a_per_um"], result["alpha_per_v"], result["n"])
                axis.semilogy(span, model, color=colour, linestyle=line,
                              label=f"{LABELS[label]} fit, worst {percent(result['worst_error'])}")
            axis.axvline(fits["near_threshold_v"], color="tab:blue", linewidth=0.5, alpha=0.5)
            shape = "single device" if depth == 1 else f"{depth}-stack"
            axis.set_title(f"{device.upper()} {shape}, W = {fits['width_um']:g} um")
            axis.grid(True, which="both", linewidth=0.3)
            axis.legend(fontsize=7, loc="lower right")
            if row == len(fit.DEVICES) - 1:
                axis.set_xlabel("VDD (V)")
            if column == 0:
                axis.set_ylabel("on-current (A)")
    figure.suptitle("Stack on-current and transregional fits, mos_tt, 25 C (from make sizing)")
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def main(arguments):
    if len(arguments) != 1:
        print("usage: report.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]

    # Read the fits and checks
    path = os.path.join(folder, "fits.json")
    if not os.path.isfile(path):
        raise fit.SweepError(f"{path}: no fit results")
    with open(path) as handle:
        fits = json.load(handle)
    checks = read_checks(os.path.join(folder, "ratio_check.csv"))
    single = read_checks(os.path.join(folder, "ratio_check_one_finger.csv"))
    logical_effort = None
    effort_path = os.path.join(folder, "logical_effort.md")
    if os.path.isfile(effort_path):
        with open(effort_path) as handle:
            logical_effort = handle.read()
        print(f"report: including {effort_path}")
    else:
        print("report: no logical_effort.md, marked as not computed")

    # Write the outputs
    with open(os.path.join(folder, "results.md"), "w") as handle:
        handle.write(results_text(fits, checks, logical_effort, single))
    print(f"report: wrote {os.path.join(folder, 'results.md')}")
    with open(os.path.join(folder, "widths.tcl"), "w") as handle:
        handle.write(widths_text(fits, checks))
    print(f"report: wrote {os.path.join(folder, 'widths.tcl')}")
    plot(fits, folder, os.path.join(folder, "fits.png"))
    print(f"report: wrote {os.path.join(folder, 'fits.png')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except fit.SweepError as error:
        print(f"report: {error}", file=sys.stderr)
        sys.exit(1)
