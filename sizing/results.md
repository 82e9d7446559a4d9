# Stack sizing

The sizing step gives the width of every device of a 2-stack or 3-stack of SG13G2 low-voltage devices that carries the on-current of one device. The transregional model of Low voltage Dual Mode Logic: model analysis and parameter extraction, section 3.1 (equation 2), `Ion = I0 W exp((VDT - alpha VDT^2)/(n vT))` with `VDT = VDD - VT`, is fitted to simulated stack currents, and the width ratio W'/W follows from the equal-current equation of section 3.2 (equation 3). You can read the ratios from `sizing/widths.tcl`. Every figure on this page is from `make sizing`, which reruns the simulations and fails when this page or `widths.tcl` changes.

## Set-up

Each stack is simulated in ngspice with the PDK's `sg13_lv_nmos` and `sg13_lv_pmos` subcircuits. The current is metered between the supply rail and the stack, so gate and bulk currents are left out.

| Item | Value |
|---|---|
| Models | `cornerMOSlv.lib`, section `mos_tt` |
| Temperature | 25 C (vT = 25.693 mV) |
| Device | W = 1 um, L = 0.13 um, one finger (`ng=1`), every device of a stack alike |
| Supply sweep | 0.15 V to 1.20 V in 10 mV steps, 106 points |
| NMOS stack | top drain and every gate at VDD, bottom source and every bulk at 0 |
| PMOS stack | mirror image: top source and every bulk at VDD, every gate and the bottom drain at 0 |

## Threshold voltage

VT is the gate-source voltage at which one W = 1 um, L = 0.13 um device carries 100 nA per square (769.2 nA) at a drain-source voltage of 50 mV. It is extracted once per device type, and every stack of that type shares it.

| Device | VT |
|---|---|
| NMOS | 0.4532 V |
| PMOS | 0.4507 V |

## Near-threshold supply

The near-threshold supply is 0.46 V, the NMOS VT rounded up to the 10 mV sweep grid, so both device types are at or just above threshold. Its fit window runs 150 mV either side of it (0.31 V to 0.61 V), which puts the supply in the middle of the window, where the quadratic in log current fits best. The strong-inversion window runs from 0.70 V to 1.20 V and gives the ratios at 1.2 V.

## Model fits

Equation 2 is fitted in log current with `scipy.optimize.least_squares`, with VT fixed. Every point of each window must lie within 10% of the simulated current. The error is |fit - simulation| over simulation.

| Stack | Window | I0 (A/um) | alpha (1/V) | n | Worst error | At |
|---|---|---|---|---|---|---|
| `nmos_1` | near-threshold | 1.925e-06 | 1.8805 | 1.8553 | 3.72% | 0.31 V |
| `nmos_1` | strong inversion | 6.632e-06 | 0.5532 | 4.1892 | 4.05% | 0.70 V |
| `nmos_2` | near-threshold | 6.794e-07 | 1.5784 | 1.7775 | 7.04% | 0.31 V |
| `nmos_2` | strong inversion | 2.814e-06 | 0.5370 | 4.0479 | 4.21% | 0.70 V |
| `nmos_3` | near-threshold | 4.088e-07 | 1.4931 | 1.7670 | 7.15% | 0.31 V |
| `nmos_3` | strong inversion | 1.776e-06 | 0.5322 | 4.0025 | 4.34% | 0.70 V |
| `pmos_1` | near-threshold | 1.562e-06 | 1.8506 | 2.0203 | 3.44% | 0.31 V |
| `pmos_1` | strong inversion | 5.220e-06 | 0.5193 | 4.8442 | 3.44% | 0.70 V |
| `pmos_2` | near-threshold | 6.343e-07 | 1.7064 | 2.0345 | 3.19% | 0.31 V |
| `pmos_2` | strong inversion | 2.170e-06 | 0.5188 | 4.7054 | 3.67% | 0.70 V |
| `pmos_3` | near-threshold | 3.992e-07 | 1.6787 | 2.0427 | 3.01% | 0.31 V |
| `pmos_3` | strong inversion | 1.357e-06 | 0.5189 | 4.6578 | 3.72% | 0.70 V |

No point of either window misses 10%.

The same model fitted once over the whole sweep is shown below as a result, not a limit. With VT fixed, the log of equation 2 is a quadratic in VDD, and no quadratic follows the devices from 0.15 V to 1.2 V, which is why the windows are fitted apart.

| Stack | Worst error | At | Points past 10% |
|---|---|---|---|
| `nmos_1` | 56.54% | 0.89 V | 93 of 106 |
| `nmos_2` | 53.18% | 1.20 V | 90 of 106 |
| `nmos_3` | 52.23% | 1.20 V | 91 of 106 |
| `pmos_1` | 53.59% | 1.20 V | 91 of 106 |
| `pmos_2` | 51.52% | 1.20 V | 90 of 106 |
| `pmos_3` | 50.89% | 1.20 V | 89 of 106 |

![Simulated currents and fits](fits.png)

## Width ratios

Equation 3 gives W'/W from the single-device and stack fits of the same window. Each ratio is checked by a direct ngspice search, a bisection of the stack width (16 steps from 1 um to 8 um) for the width at which the stack carries the current of one 1 um device at the same supply. Each stack device is split into as many fingers as the equation 3 ratio rounds to, so that its fingers stay near the reference's 1 um width. The two must agree within 15%, where the difference is the equation 3 ratio over the direct-search ratio, less one. The current ratio of the 1 um sweeps at that supply is listed beside them.

| Device | Stack | VDD | Equation 3 | Current ratio at 1 um | Direct search | Difference | Check |
|---|---|---|---|---|---|---|---|
| NMOS | 2 | 1.20 V | 1.875 | 1.875 | 1.886 | -0.6% | ok |
| NMOS | 2 | 0.46 V | 2.815 | 2.826 | 2.862 | -1.7% | ok |
| NMOS | 3 | 1.20 V | 2.757 | 2.756 | 2.779 | -0.8% | ok |
| NMOS | 3 | 0.46 V | 4.673 | 4.703 | 4.763 | -1.9% | ok |
| PMOS | 2 | 1.20 V | 2.153 | 2.150 | 2.153 | +0.0% | ok |
| PMOS | 2 | 0.46 V | 2.464 | 2.474 | 2.435 | +1.2% | ok |
| PMOS | 3 | 1.20 V | 3.314 | 3.309 | 3.315 | -0.0% | ok |
| PMOS | 3 | 0.46 V | 3.919 | 3.937 | 3.943 | -0.6% | ok |

Every ratio agrees with its direct search within 15%.

The same search with every stack device drawn as one wide finger is run beside it. Where it misses 15%, equation 3 does not hold for a device drawn that way, and the case is listed in `signoff/pending` with `/one_finger` after its key.

| Device | Stack | VDD | Equation 3 | One wide finger | Difference | Check |
|---|---|---|---|---|---|---|
| NMOS | 2 | 1.20 V | 1.875 | 1.770 | +5.9% | ok |
| NMOS | 2 | 0.46 V | 2.815 | 2.216 | +27.0% | listed miss |
| NMOS | 3 | 1.20 V | 2.757 | 2.501 | +10.2% | ok |
| NMOS | 3 | 0.46 V | 4.673 | 3.218 | +45.2% | listed miss |
| PMOS | 2 | 1.20 V | 2.153 | 2.183 | -1.4% | ok |
| PMOS | 2 | 0.46 V | 2.464 | 2.374 | +3.8% | ok |
| PMOS | 3 | 1.20 V | 3.314 | 3.396 | -2.4% | ok |
| PMOS | 3 | 0.46 V | 3.919 | 3.784 | +3.5% | ok |

## Using the widths

`sizing/widths.tcl` returns a dict. The `nmos` and `pmos` entries hold the equation 3 ratios, and the `direct` entry holds the direct-search ratios under the same keys. A key names the stack depth and the supply, `1p2` for 1.2 V and `nt` for the near-threshold supply, which is given as `near_threshold_v`. Multiply a ratio by the width of the single device whose current the stack must match. The ratios hold for a 1 um reference device. Draw a widened stack device as fingers no wider than the reference device, because the current per micron of `sg13_lv_nmos` follows the finger width. A single wide finger carries more current per micron than the reference (at 0.46 V a 2 um finger carries 2.78 uA/um against 2.27 uA/um at 1 um, a scratch run), so the ratio would overstate its width. For example:

```tcl
set widths [source sizing/widths.tcl]
set footer [expr {0.74 * [dict get $widths nmos stack2_1p2]}]
```

## Logical effort

The unfooted DML Type A NOR3 and Type B NAND3 are sized here for SG13G2 lv devices at `mos_tt`, 1.2 V and 25 C, in the method of Low voltage Dual Mode Logic: model analysis and parameter extraction, section 3.3, Table 2. Widths are in units of the NMOS unit width of 0.74 um. The evaluation network carries the current of the reference inverter (NMOS 1, PMOS beta), while the complementary stack and the clock device are at the unit width. g is the input width per input over the inverter's 1 + beta, and p is the drain width on the output node over 1 + beta, which assumes that diffusion and gate capacitance per width are equal. Both count the evaluate edge of dynamic mode only, as the paper does.

Every figure on this page comes from `make sizing`.

| Figure | Value |
|---|---|
| beta, PMOS width with the on-current of a 1 um NMOS (both at 1.2 V gate and drain) | 1.917 |
| inverter tau, output falling | 17.97 ps |
| inverter p, output falling | 0.510 |
| inverter tau, output rising | 16.99 ps |
| inverter p, output rising | 0.452 |

| Gate | Source | PMOS | NMOS | Clock | g | g simulated | Ratio | p | p simulated | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| Unfooted Type A NOR3 | SG13G2 | 1.000 | 1.000 | 1.000 | 0.686 | 0.720 | 1.050 (pass) | 1.714 | 1.452 | 0.847 (pass) |
| Unfooted Type A NOR3 | paper, 40 nm | 1 | 1 | 1 | 2/3 |  |  | 5/3 |  |  |
| Unfooted Type B NAND3 | SG13G2 | 1.917 | 1.000 | 1.000 | 1.000 | 0.960 | 0.960 (pass) | 2.657 | 2.048 | 0.771 (pass) |
| Unfooted Type B NAND3 | paper, 40 nm | 1.5 | 1 | 1 | 2.5/3 |  |  | 6.5/3 |  |  |

Each gate drives h copies of its own input A (h = 1, 2, 3, 4, 6) with their other inputs at the non-controlling level and their clock at the static level. Its own input is driven by a reference inverter that drives h - 1 further copies as well, so the input edge slows with h as it would in a chain. The delay is taken from 50% of the input to 50% of the output on the evaluate edge. For the Type A NOR3 the clock is raised after a precharge with the clock low, and the input rises while the output falls. For the Type B NAND3 the clock is lowered after a discharge with the clock high, and the input falls while the output rises. A straight line through delay against h gives a slope and an intercept. The simulated g is the gate's slope over the reference inverter's slope for the same output edge, and the simulated p is the gate's intercept over that slope, divided by the inverter's own p so that it compares with the computed p. A ratio outside 1/1.5 to 1.5 fails `make sizing`. The paper's values are for 40 nm with beta 1.5 over an inverter input of 3, and they are context only.

In static mode the complementary stack is sized by its own ratio at 1.2 V from `sizing/widths.tcl` (NMOS three-stack 2.760, PMOS three-stack 3.310), so both edges carry the inverter's current. These values are computed only.

| Gate | PMOS | NMOS | Clock | g | p |
|---|---|---|---|---|---|
| Unfooted Type A NOR3 | 6.346 | 1.000 | 1.000 | 2.518 | 3.547 |
| Unfooted Type B NAND3 | 1.917 | 2.760 | 1.000 | 1.603 | 3.261 |

The paper puts the complementary stack and the clock device at the least width, which is the unit in its sizing. The drawn DML cells of this library keep them at 0.30 um against 0.74 um for the evaluation NMOS (0.405 of the unit). At those widths the same formulas give the values below. These are computed only, and the factor of 1.5 of the simulated check does not tell them apart from the values above.

| Gate | PMOS | NMOS | Clock | g | p |
|---|---|---|---|---|---|
| Unfooted Type A NOR3 | 0.405 | 1.000 | 0.405 | 0.482 | 1.306 |
| Unfooted Type B NAND3 | 1.917 | 0.405 | 0.405 | 0.796 | 2.250 |
