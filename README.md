# iccarry

iccarry is a cell library for IHP SG13G2 that answers one question for a datapath team: which full-adder topology to tile as a pitch-matched ripple-carry slice. Four adders are compared after extraction beside the kit's own cells: a static mirror adder (24 transistors), a domino adder (20) and Dual Mode Logic adders of Type A and Type B (30). The library also holds DML carry-only majority slices, a DML NAND3, NOR3 and inverter, and a mode driver.

Every slice is drawn from hand-written SPICE netlists with the kit's `sg13_lv_nmos` and `sg13_lv_pmos` devices, placed by Magic Tcl procedures from the kit's device generators, and signed off with `signoff`.

## What is built

| Cell | Function | Devices | Size | State |
|---|---|---|---|---|
| `icc_fa_mirror` | `SN = !(A^B^CI)`, `CON = !maj(A,B,CI)` | 24, drawn as 34 fingers | 6.72 by 8.16 um | drawn at the kit's `_1` drive, with the carry stacks at the sizing step's widths as two fingers, characterised at `tt` and `ss`; `drc`, `lvs`, `pex`, `lef`, `original`, `rebuilt`, `logic`, `liberty` and `arcs` pass |
| `icc_add8_mirror` | 8-bit ripple adder of eight mirror slices, operands `A0 AN1 ... AN7`, sums `SN0 S1 ... S7`, true `CO` | 192, drawn as 272 fingers | 53.76 by 8.16 um | tiled by abutment, with a Verilog model built from the slice's; `drc`, `lvs`, `pex`, `lef`, `original`, `rebuilt`, `logic` and `liberty` pass, and `add8_static_mirror` adds every vector right at both corners |
| `icc_flip2_mirror` | two mirror slices, the second flipped about its vertical axis | 48, drawn as 68 fingers | 13.44 by 8.16 um | layout test of flipped abutment; the same checks pass, and the `flip2` testbench stands in for `logic` |
| `icc_fa_dmla` | `S = A^B^CI`, `CO = maj(A,B,CI)`, DML Type A, static while `KA` and `KSA` are high | 30, drawn as 33 fingers | 6.72 by 8.16 um | drawn with its carry evaluation stacks as two fingers, and characterised in static mode (`KA` and `KSA` tied high) and in the dynamic condition set; `drc`, `lvs`, `pex`, `lef`, `original`, `rebuilt`, `logic`, `liberty` and `arcs` pass, `iddq_dmla` holds its quiescent current in all eight input states, `faults` catches the cut of its carry-bar node and the precharge gated from `A`, and `logic`, `liberty` and `arcs` of `signoff/iccarry_dynamic.toml` pass |
| `icc_add8_dmla` | 8-bit ripple adder of eight DML Type A slices, true operands `A0 ... A7`, sums `S0 ... S7` and `CO`, clocks `KA` and `KSA` through every bit | 240, drawn as 264 fingers | 53.76 by 8.16 um | tiled by abutment and signed off in static mode (`KA` and `KSA` tied high), with a Verilog model built from the slice's; `drc`, `lvs`, `pex`, `lef`, `original`, `rebuilt`, `logic` and `liberty` pass, `add8_static_dmla` adds every vector right at both corners, `iddq_add8_dmla` holds its quiescent current over vectors that take every slice through its eight states, and the dynamic benches add every vector right in the adopted case at both corners |
| `icc_fa_dmlb` | `S = A^B^CI`, `CO = maj(A,B,CI)`, DML Type B, static while `KB` and `KSB` are low | 30, drawn as 33 fingers | 6.72 by 8.16 um | drawn with its carry pull-up on `CI` and the A-or-B pair as two 1.12 um fingers, and characterised in static mode (`KB` and `KSB` tied low) and in the dynamic condition set; `drc`, `lvs`, `pex`, `lef`, `original`, `rebuilt`, `logic`, `liberty` and `arcs` pass, `iddq_dmlb` holds its quiescent current in all eight input states, and `logic`, `liberty` and `arcs` of `signoff/iccarry_dynamic.toml` pass on vectors of the adopted operation |
| `icc_add8_dmlb` | 8-bit ripple adder of eight DML Type B slices, true operands `A0 ... A7`, sums `S0 ... S7` and `CO`, clocks `KB` and `KSB` through every bit | 240, drawn as 264 fingers | 53.76 by 8.16 um | tiled by abutment and signed off in static mode (`KB` and `KSB` tied low), with a Verilog model built from the slice's; `drc`, `lvs`, `pex`, `lef`, `original`, `rebuilt`, `logic` and `liberty` pass, `add8_static_dmlb` adds every vector right at both corners, `iddq_add8_dmlb` holds its quiescent current over vectors that take every slice through its eight states, and the dynamic benches add every vector right in the adopted case at both corners |

The states above are those of `signoff run signoff/iccarry.toml` as `.ci/run` calls it. The netlists of the other three slices are drafted in `cells/` for the column budget in `doc/template.md` and are not drawn yet; their function was checked once in ngspice at the typical corner, outside CI. Everything else of the first release is listed in `signoff/pending`, one row per missing cell, array, bench, study part, view and fault, with its reason.

## Tools

You need these on your path:

| Tool | Used for |
|---|---|
| Magic 8.3 with the kit's `ihp-sg13g2.magicrc` | layout and LEF |
| ngspice 45 | characterisation and testbenches |
| KLayout | the kit's DRC deck, run by `signoff` |
| OpenROAD | pin access and the routed block |
| `signoff` | sign-off of every view |
| tclsh 8.6, make, python3 with `venv` | build, tests and the sizing study |

The kit is read from `$PDK_ROOT/ihp-sg13g2`. When `PDK_ROOT` is not set, the Makefile and `.ci/run` both take `/opt/pdk`, and both stop with a message when no kit lies there. `.ci/run` installs make, Tcl and Python from Debian's packages where they are missing, and stops with a message when Magic, ngspice, KLayout, `signoff` or the kit is absent, because those come with the machine and not from a package registry.

`signoff` is the project's sign-off. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

## Set-up and use

On a fresh machine two commands do all the work:

```
make          # build every cell's views into build/ and run the sizing study
make test     # unit tests, template and drive checks, then signoff run on every configuration
```

`make` draws each cell into `build/gds/CELL.gds`, writes its abstract to `build/lef/CELL.lef`, characterises the slices into `build/liberty/`, writes their Verilog models into `build/verilog/` and characterises five kit cells into `build/kit/` (see Kit cells as a reference). The committed abstracts in `lef/`, Liberty files in `liberty/` and models in `verilog/` must equal the rebuilt ones, which `signoff` checks. After a change to a layout, the template or the characteriser, run `make update-views` and commit `lef/`, `liberty/`, `verilog/` and `tests/cases/icc_fa_mirror.magic.lef`, the LEF writer's round-trip case.

`.ci/run` is what continuous integration runs. It installs what is missing, runs `make` and then `make test` exactly as above, prints `signoff/pending`, and ends with each step's run count, wall time and CPU time and a line `N passed, N failed`. Under the `make` step it also gives the run count and wall time of each part of the build (Magic runs for the views, ngspice runs for the characterisation of the slices and of the kit cells, Icarus runs for the ripple benches' expected outputs and ngspice runs for the sizing study), each time taken from that part's newest output file. The array checks and the ripple benches run inside `signoff run`, so their cost shows in the `test` step.

## Slice template

All slices share `layout/template.tcl`. It holds every number of the template once, and the layout procedures, the LEF writer and the template check read it from there. The numbers were chosen from the column budget of all six slices in `doc/template.md`, which also says what limits them.

| Key | Value | Meaning |
|---|---|---|
| `height` | 8.16 um (17 Metal2 tracks) | two rows, VSS, VDD, VSS from bottom to top |
| `track_pitch`, `track_offset` | 0.48 um, 0.24 um | Metal2 track `k` is centred at `0.24 + 0.48 k` |
| `pitch_tracks` | 14 | bit pitch, 6.72 um |
| rails | VSS 0 to 0.44, VDD 3.86 to 4.30, VSS 7.72 to 8.16 um | Metal1, inside the boundary |
| `nwell` | 2.25 to 5.91 um | NWell band, equal at both sides |
| `nmos_band`, `pmos_band` | 0.58 to 1.32, 2.60 to 3.72 um | diffusion of the lower row, mirrored above; the kit's `_1` widths of 0.74 um and 1.12 um |
| `levels` | 1.54, 1.96, 2.38 um | Metal1 levels in the lower gap, mirrored above |
| `carry_y` | 1.96 um | `CI` stub at the left edge, carry out at the right edge |
| `clock_y` | `K` 2.38, `KS` 5.78 um | Metal1 feed-throughs of the carry row and the sum row |
| `clocks` | per slice type | the clock pins a type carries: domino and Type A `KA KSA`, Type B `KB KSB`, majority slices their carry clock, mirror none |
| `supply_tracks` | `VSS` 0, `VDD` 13 | full-height Metal2 straps with Via1 onto their rails |
| `pin_tracks` | `A` 3, `B` 7, `S` 1 | Metal2 pin tracks |
| `taps`, `tap_edge` | VSS 6.15 to 6.53 um, VDD 6.15 to 6.48 um; 0.19 um | substrate and NWell taps at the rails beside the chains, the substrate taps 0.52 um tall and 0.19 um from the top and bottom edges |
| `edge_keepout` | 0.14 um | least distance of any other metal, poly or diffusion from a side edge |

The template reader (`layout/template_read.tcl`) refuses a template whose device bands are narrower than 0.74 um (NMOS) or 1.12 um (PMOS), whose clock levels are not exactly `K` and `KS` on levels of their rows, or whose `clocks` map names another level. It also maps a cell name to its slice type (`icc_fa_dmla` and `icc_add8_dmla` are `dmla`, `icc_maj_dmla` and `icc_carry8_dmla` are `maj_dmla`).

Only the rails, the NWell band, the carry stubs and the clock tracks of the cell's type reach a side edge. The template check (`layout/template_check.tcl`, run by `make template-check`) reads each built slice and array and fails when any of these differs from the template, when a strap or its vias are missing, or when anything else comes closer than `edge_keepout` to a side. It also refuses Via2 and every layer from Metal3 up, because slices are wired in Metal1 and Metal2 only. Note that the NWell band does not match two kit rows, so arrays are placed as macros with a halo.

The drive check (`layout/drive_check.tcl`, run by `make drive-check`) reads the netlist of each drawn slice, adds up the fingers of each device, and fails when a device is narrower than the kit's `_1` inverter (0.74 um NMOS, 1.12 um PMOS). The devices that a DML slice draws at minimal width by design, the complementary network and the precharge device (PMOS in Type A, NMOS in Type B) that do not reach an output, are left out and counted.

## Layout

`layout/slice.tcl` holds the procedures that every slice uses. `slice::frame` draws rails, taps, the NWell band, supply straps and the clock tracks of the cell's type. `slice::chain` places a transistor chain from `magic::gencell_makecell sg13g2::sg13_lv_nmos` or `sg13_lv_pmos`, and `slice::tie`, `slice::jumper`, `slice::gate_poly`, `slice::via1`, `slice::polycontact`, `slice::carry` and `slice::pin` draw the rest. `layout/array.tcl` adds `slice::draw_subcell`, `slice::tile` and `slice::place`, which place a slice a given number of times at the template pitch, flipped where asked, with no wire between bits. A cell's source `cells/CELL/CELL.tcl` is sourced by `layout/build.tcl`, which flattens the result and writes GDS.

An array's source draws its slice once with `slice::draw_subcell` and tiles it with `slice::tile`. It labels each bit's operands and sum with `slice::bit_pin`, which puts the label on the pin metal that the slice's own source drew (`slice::pin` records each pin's box), mirrored within the bit where the bit is flipped. The carry ends, clock tracks and rails are labelled across the whole array.

The mirror slice places the carry gate in the lower row and the sum gate in the upper row. Every carry device is drawn as two fingers, at the sizing step's 2-stack ratio for NMOS (two fingers of 0.69 um, 1.86 times 0.74 um against a ratio of 1.87) and at the full PMOS band for PMOS (two fingers of 1.12 um, 2.0 times 1.12 um against a ratio of 2.15). The ten carry gates form one chain, an Euler path through both branches of the carry network, so that the row needs no diffusion break. Gate columns that carry the same input in both rows have one poly line through both rows. Diffusion jumpers run on Metal2 across the middle of the diffusion. `CON` appears at three contact columns, which rise on Metal2 to a line along the top of the carry PMOS band, and its last vertical carries it to the carry stub and up to the sum gate. The sum gate's devices are 0.74 um (NMOS) or 1.12 um (PMOS) wide.

The DML Type A slice follows its plan in `doc/template.md`. The devices of its carry evaluation network that carry `CON` low through `CI` and through `A` or `B` are drawn as two fingers of 0.74 um each, 2.0 times the floor against the sizing step's 2-stack ratio of 1.87. The A-B stack shares their chain at one finger, because the row has no column left for a second, so the chain keeps the 0.74 um floor that every device of an evaluation network must meet. In gate column g2 the lower `A` finger and the `KA` precharge device above it have poly lines of their own. Its 0.30 um pull-up networks and precharge devices leave room inside the PMOS band for the band level B1, which carries the `B` link in the carry row. The template has no B1, so this line is drawn with `slice::rect`. `CON` reaches the carry inverter and the sum gate on one poly line (g9), and `KA` and `KSA` are poly contacts on the clock tracks. Both rows have ten gate columns, and on the 14-track template their last contact column keeps 0.245 um of diffusion space from the taps with no measure of its own. Every 0.30 um contact that is not tied carries a Metal1 pad of 0.26 um by 0.38 um to meet the Metal1 area rule (M1.d).

## Sign-off

`signoff/iccarry.toml` configures `signoff` for kind `cells` on kit `ihp-sg13g2`. It includes `signoff/iccarry.limits.toml`, the specification's corners, which is carried unchanged from the project's lock. The corners are:

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| `tt` | `mos_tt` | 1.20 V | 25 C |
| `ss` | `mos_ss` | 1.08 V | 125 C |

Each corner also names its Liberty file (`liberty/iccarry_tt.lib`, `liberty/iccarry_ss.lib`), and `[library]` names the Verilog models in `verilog/`. The committed Liberty files, slice models, ripple and quiescent current decks, bench vectors, expected outputs and logic vectors must equal the rebuilt ones in `build/` (Liberty figures within 1%), which `signoff` checks.

The stretch rows `mirror_area` and `dmla_area` hold each slice's area against the kit-cell full adder's 59.9 um² (two `sg13g2_xor2_1`, three `sg13g2_nand2_1` and one `sg13g2_nand3_1`). They are printed on every run and gate nothing. The stretch rows `mirror_*` and `dmla_*` of each corner hold the drawn arrays' carry delay per bit and energy per addition against the kit's a21oi/o21ai ripple, and the configuration names the run that gave their bounds. The static DML cells are signed off with their clocks tied high by `bias`, and the characteriser ties them the same way (the `ties` of each cell in `char/functions.tcl`). Their dynamic mode is signed off by `signoff/iccarry_dynamic.toml` (see Dynamic condition set), and its Liberty files are compared with the rebuilt ones by `signoff/iccarry.toml`, whose `liberty/*.lib` covers them.

An array is a block (`row = false`) with no Liberty of its own, because a reduced-grid Liberty of each array would need about 97 runs of the whole ripple per array and corner (design review, finding F1). `signoff` notes that it has none, and a block that uses an array times it from the slices' Liberty. Such timing comes out early: in the clean-clone `.ci/run` of the commit "Mend what the review of the sum load change found", every extracted array's carry delay per bit was 3.1% to 8.2% above its Liberty prediction (section Ripple comparison), so add that margin to a path through an array. The array's Verilog model instantiates its slice's model once per bit, so its delays are the slice's `specify` delays. The `verilog` key of each array lists both files, because `signoff` compiles each cell's model on its own. `logic` compares each extracted array with its model at both corners on the bench vectors (see Testbenches), which hold full ripples in both senses. These vectors are written by `benches/add8.tcl` into `signoff/iccarry.vectors.toml`, which `signoff/iccarry.toml` includes, rather than left to `signoff`'s random sample of 225 steps, in which a carry rarely ripples through all eight bits.

## Planted faults

`signoff run` plants each `[[fault]]` of `signoff/iccarry.toml` in a copy of the project, rebuilds it, and fails unless the named check then fails. Each patch lives in `tests/faults/` and says in its first lines that it is a deliberate test bug.

| Fault | Patch | Must fail |
|---|---|---|
| `cut_carry_bar` | removes the Metal1 link of `icc_fa_dmla` that joins the carry gate's `CON` drains to the poly of the carry inverter and the sum gate | `lvs` of `icc_fa_dmla` |
| `data_gated_precharge` | gates the carry precharge PMOS `MP_C2` of `icc_fa_dmla` from `A` instead of `KA`, in the schematic and in the layout source, where the lower `A` finger's poly line in g2 runs on up to the precharge device and the `KA` contact is removed | spec row `iddq_dmla` |

Under `data_gated_precharge` the schematic and the layout still match, so `lvs` passes, and `drc` stays clean. In static mode with `A` low and `B` and `CI` high, the precharge device fights the carry pull-down and holds `CON` at 65 mV (`tt`) and 56 mV (`ss`). `S` and `CO` stay at their rails, so `logic` cannot see the fault, but the slice then draws 63.7 uA at `tt` and 35.3 uA at `ss`.

## Characterisation

`make liberty` extracts each characterised cell with `signoff extract` into `build/extracted/CELL.spice` and runs `char/char.tcl` once per corner on that netlist, the same one that `signoff` simulates. It writes `build/liberty/iccarry_tt.lib` and `build/liberty/iccarry_ss.lib`. The corners (process, VDD and temperature) are read from `signoff/iccarry.limits.toml`.

The measurement follows the kit's Liberty files:

| Setting | Value |
|---|---|
| delay threshold | 50% of VDD on input and output |
| slew thresholds | 20% and 80% of VDD |
| input edge | a straight ramp from rail to rail whose time between the slew thresholds is the slew of the point, so it lasts the slew divided by 0.6 |
| slew index | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns |
| load index | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF |
| output loads | every output of the cell carries the load of the point, except that an output whose delay follows another output's load is timed again with that output at each related load |
| related load index | 0.001, 0.0234, 0.0648, 0.18, 0.3 pF, the third index of such an output's delay and slew tables |
| integration | Gear, `reltol=1e-4`, `trtol=0.1`, largest step a quarter of an estimate of the fastest output edge (40 ps plus 8 kΩ times the load) |

The index grid is the one of the kit's `_1` cells. Every slice is drawn at that drive, so its tables compare point for point with those of `sg13g2_xor2_1` and the other kit cells.

The arcs come from the cell's function table in `char/functions.tcl`. Where an output follows an input in both senses (the sum of an adder), each side state of the other inputs is an arc of its own, with that state as its `when` and `sdf_cond`. Where the output follows the input in one sense only (the carry), one arc with no condition covers every side state in which the output moves, and its tables hold, point by point, the state with the greatest delay, with that state's slew and energy.

The characteriser runs each input once for each side state that such an arc needs, over the whole grid, and measures every output that moves in that run. The sum arcs of an adder need every side state, so the carry tables come from the same runs. Where a conditionless arc has side states that no run covers, they are first screened at the four corners of the grid (the smallest and largest slew with the smallest and largest load). Each corner's delay is taken over the greatest at that corner, and the state with the greatest sum of these shares is then run over the whole grid, once for each output edge.

The mirror slice computes its sum from its own carry-bar, so in the states where an input moves both `SN` and `CON` (the propagate states of the other two inputs), `SN` comes as late as the load on `CON` makes it. The function table marks this with `related {SN CON}`, and each such run takes its grid once more at each related load, with `SN` at the point's load and `CON` at the related load. These `SN` timing groups carry `related_output_pin : "CON"`, and their delay and slew tables have `related_out_total_output_net_capacitance` as a third index, so that a timer reads them at the load on each net. Their internal energy keeps two indices, taken from the run's own grid. OpenSTA 3.1.0 reads these groups without a warning, but its delay calculation takes the load on `CON` as 0. In OpenSTA or OpenROAD a mirror sum in a propagate state therefore comes out as if `CON` drove nothing, whatever it drives: 152.2 ps at `tt` for a 96.6 ps input slew and 5 fF on `SN` (unit test `sumload/sta/sum_follows_con_load`), where ngspice gives 189.5 ps with `CON` at the next slice's `CI` and 965 ps with `CON` at 0.3 pF (`sum_load` in the clean-clone `.ci/run` of the commit "Mend what the review of the sum load change found"). Add that margin to such paths until your timer reads the related load (`signoff/pending`, row `sta:related_output_load`). The other `SN` groups and the `CON` groups have two indices, because there `CON` holds or `SN` does not read it. Between these five loads the tables hold every `SN` delay within 2.81% (`tt`) and 2.79% (`ss`), and every slew within 2.3%, against a characteriser run outside CI whose loads on `CON` were the load index and its midpoints, 13 in all. The delay rises more steeply at light loads on `CON` than at heavy ones, so a table read between its points comes out early. In `benches/sum_load.tcl` every delay from the tables lay 1.2% to 3.5% below ngspice in the clean-clone `.ci/run` of the commit "Mend what the review of the sum load change found".

Each run's whole grid runs in one ngspice process, with one thread, in its own folder under `build/char/CORNER/CELL/`, and each point changes the input's ramp, the loads and the side state with `alter`, so that the netlist is parsed once. `make liberty WORKERS=N` sets the number of processes that run at once (by default the machine's number of cores, from `nproc`). A deck that ngspice rejects, a measure that is missing or not a number, a missing point or an output that has not settled to within 10% of its rail stops the run, and the message names the deck.

The other figures are measured as follows:

| Figure | Measurement |
|---|---|
| pin capacitance | charge delivered by the input's source over one rise and one fall at 96.6 ps, divided by VDD and averaged over the states of the other inputs, with the outputs unloaded |
| leakage | one operating point per input state, the power from the supply and from every input held high |
| internal energy | supply charge over each output edge times VDD, less the leakage of the state that the edge ends in over the edge's window and the C V² of every output load that rises; the leakage is the state's quiescent supply current from the leakage run |

Every charge is taken from a current-controlled source that copies the current of the supply (or of the input's source) into a 1 fF capacitor, so the capacitor's voltage in volts is the charge in fC. ngspice integrates that capacitor with the circuit's own method and steps. A `meas ... integ` over the stored points, which the characteriser used before, depends on the step: for `sg13g2_inv_1` at `tt`, 18.6 ps and 0.3 pF it gave a rising-edge energy of 3.837 fJ where the probe and a run with a 0.1 ps step at `reltol=1e-6` both give 4.183 fJ. The leakage before the second edge is the supply current at the moment the input starts to fall back.

Note that the internal energy of an arc includes the energy of any other output that moves with it. The carry's energy appears in the sum arcs of the states where both outputs switch, and the sum's energy appears in every carry arc, because the sum moves on every input edge. A power tool that adds the internal energy of every output pin of a cell therefore counts such an event twice, and an energy figure of your own should take one output pin per input edge.

The energy has two second sources in the unit tests. `char/charge/large_load_point` runs the point above again with a 0.1 ps step at `reltol=1e-6` and fails when the rising energy differs by more than 1% (4.183 against 4.182 fJ), and `char/charge/rc_by_hand` charges 1 pF to 1 V through 1 kΩ at a 2 ns step and holds the probe to 1 pC within 0.05%, where the old measurement gives 0.998 pC. `char/energy/second_simulation_rise` and `_fall` compare one edge of the mirror slice with a deck written apart from the characteriser.

The estimate of the fastest output edge is loose. In the characteriser review's runs at `tt` (design review, case K11) the fastest edges came out 2.5 to 2.7 steps long rather than 4. A scratch run of one arc at seven grid points with a hundred steps an edge and `reltol=1e-6` agreed with these settings within 1.2% on every delay and slew.

### Dynamic condition set

`make liberty` also characterises `icc_fa_dmla` in its dynamic condition set with `char/char.tcl -set dynamic`, into `build/liberty/iccarry_dynamic_tt.lib` and `_ss.lib`. The set is a list of phases in the cell's `sets` entry of `char/functions.tcl`. Each phase ties the clocks at one level and keeps one input edge:

| Phase | `KA` | `KSA` | Input edge | Outputs timed | Leakage states |
|---|---|---|---|---|---|
| evaluation | 1 | 1 | rising | `S`, `CO` | all eight |
| sum precharge | 1 | 0 | rising | `S`, `CO` | all eight |
| precharge | 0 | 0 | falling | `CO` | `A`, `B`, `CI` low |

The inputs rise only while `KA` is high and fall while both clocks are low, which is the conditioned operand case of a Type A array. Each arc therefore has one output edge, and its timing group holds either `cell_rise` and `rise_transition` or `cell_fall` and `fall_transition`, with the matching table in its `internal_power`. The arcs are found as in the static set, and the phase's clock levels lead every `when`, `sdf_cond` and leakage condition (for example `KA&!KSA&B&!CI`). `KA` and `KSA` are marked `clock : true`. A run of a rising phase stops after the rising edge. A run of the precharge phase raises the input first, to reach the state that the fall starts from, and measures the fall only. The edges that the set does not give are never measured.

The set has no clock arcs and no setup. Scratch ngspice runs on the extracted slice, outside CI, showed that the evaluation network beats the 0.30 um precharge device in every state, so `S` and `CO` follow the static function at every clock level and a `KA` edge moves no output. A data edge that comes late only delays an output. A trial Liberty with clock arcs and setups got them listed by `signoff` as not simulated, since no allowed input sequence shows them.

One measurement differs from the static set: a delay may be negative, down to minus half the input ramp, because while both clocks are low `CON` precharges as the evaluation network weakens, so at 2.5074 ns and 1 fF the carry falls before its input crosses VDD/2 (down to -132 ps at `tt`). The energy rule is the static set's, and here it matters. In the sum precharge phase `SN` is held low against its precharge device in the four states whose sum is 1, which draws 63 uA at `tt` (35 uA at `ss`) and appears as 75 uW of leakage. An edge that ends in such a state has that current taken off over its whole window, as `signoff` does, also before the fight starts, so 273 of the 1617 energy entries at `tt` (266 at `ss`) are negative, down to -194 fJ. The adopted clocking ties `KSA` to `KA` and never enters this phase.

`signoff/iccarry_dynamic.toml` is of kind `models` and repeats the corners of `signoff/iccarry.limits.toml`. It sets `precharge = "!KA"` on the slice, so that `signoff` moves the inputs monotonically while `KA` is high, and uses the committed static model `verilog/icc_fa_dmla.v`. Do not add `legal = "KA | !KSA"`, because with `precharge` it stops every input while both clocks are high, and the sum arcs of the evaluation phase are then never simulated. `signoff` compares a rise and a fall energy from groups of different phases, because no group holds both. In `signoff run signoff/iccarry_dynamic.toml` on the committed files of the commit that takes the quiescent currents from the leakage run, its pair at `ss` (a sum rise of the evaluation phase and a sum fall of the sum precharge phase) came within 1.33 of ngspice against a bound of 1.35 (18.94 against 25.11 fJ). Its window counts the contention current from before the input moves, and the gap is that current for about 0.17 ns.

The dynamic set takes 34 ngspice runs a corner for `icc_fa_dmla`: three screens, the pin run, three leakage runs and 27 grid runs.

`icc_fa_dmlb` is characterised in a dynamic set of its own, the dual of the Type A set, with fewer phases:

| Phase | `KB` | `KSB` | Input edge | Outputs timed | Leakage states |
|---|---|---|---|---|---|
| evaluation | 0 | 0 | falling | `S`, `CO` | all eight |
| sum precharge | 0 | 1 | falling | `CO` | all eight |

Its inputs fall only while `KB` is low and rise while both clocks are high, which is the conditioned operand case of a Type B array. Every run of these phases starts from that rest, all inputs high, lowers the side inputs first and then times the input's fall (phase key `start high` in `char/functions.tcl`), because a run that raises the input in evaluation first leaves other charge on the stack nodes. Comparing the committed dynamic libraries before and after the commit that made this change, it moved 168 of the 1764 delay and slew entries of the slice by more than 1% at `tt` (181 at `ss`), by up to 15% and 25 ps. The set has no precharge phase, because the 0.30 um discharge devices only half win against the 1.12 um pull-up there. With `A` and `B` low and `CI` high, `CON` sits at 0.57 V and `CO` at 1.07 V at `tt` (an ngspice operating point of the extracted slice with both clocks high, run outside CI while the slice was characterised), so a carry that rises from that state has no crossing to time. For the same reason `SN` sits near mid-rail while `KSB` is high in a state whose sum is 0 (about 0.57 V at `tt` and 0.60 V at `ss`, drawing 109 uA and 58 uA a slice in operating points of the review of this change), so the sum precharge phase times `CO` only. Unlike Type A, a delayed `KSB` holds the sums back until it falls. `signoff/iccarry_dynamic.toml` sets `precharge = "KB"` on the slice. Its `liberty` and `arcs` checks pass, and `signoff` notes the arcs that the set leaves out. Its `logic` check would fail on the slice if it chose the input sequences itself, because it judges the outputs against the static function also while `KB` is high with an input low, and while `KSB` is high alone, which the operand condition and the tied `KSB` never give. The configuration therefore gives `vectors` of the adopted operation: the inputs rise while both clocks are high, the clocks fall together, and the inputs fall one at a time, so that `arcs` sees every falling arc of the evaluation phase with its side inputs already settled. With those vectors `logic`, `liberty` and `arcs` pass. Vectors that lowered all three inputs at once made `arcs` time a simultaneous fall against the single-input tables, and 16 of 376 items missed by up to 29%. The arcs of the sum precharge phase and the energy of `CO` are not simulated, since no vector holds `KSB` high alone, and `signoff` notes them.

### Kit cells as a reference

`signoff/iccarry_kit.toml` is a configuration of kind `models` that holds the method against a library not written here. `make kit-liberty` extracts `sg13g2_inv_1`, `sg13g2_nand3_1`, `sg13g2_a21oi_1`, `sg13g2_o21ai_1` and `sg13g2_xor2_1` from the kit's layout with `signoff extract` (`parasitics = "c"`, the netlist that `signoff` simulates for them), characterises them with `char/char.tcl` into `build/kit/iccarry_kit_tt.lib` and `_ss.lib`, and `make test` runs `signoff run signoff/iccarry_kit.toml` whole. Its `reference` check compares every delay and slew with the kit's own tables at the same corner and allows a median error of 10%. The functions of these cells sit at the end of the table in `char/functions.tcl`, and their areas are read from the kit's cell LEF.

Kind `models` also compares each table with ngspice halfway between index points, where the kit's 7 by 7 grid is too coarse for 5% (up to 11.3% for the `A1` to `Y` rising delay of `sg13g2_a21oi_1` at 1.885 ns and 12.2 fF). These libraries therefore take the midpoint of every slew interval and two rounds of midpoints of the load intervals (`-refine-slews 1 -refine-loads 2`), 13 slews by 25 loads. The project's own Liberty keeps the kit's grid, because kind `cells` compares at grid points only.

In `make test` on 2026-12-23, after the charge repair, all five cells passed `logic`, `liberty`, `arcs` and `reference` at both corners. Against the kit's tables the median error was 3.05% at `tt` and 2.48% at `ss` over 18,200 entries each. The project's figures are the faster ones in 87% (`tt`) and 85% (`ss`) of the entries, with a signed median of -2.4% and -1.8%, so the kit's tables are a few percent slower for the same cells. The inverter lies furthest (median 5.7% at `tt`) and the XOR nearest (1.7%). The delays lie further than the slews (median -2.8% to -3.2% against -0.6% to -1.9%). An earlier run outside the project traced the difference to the straight input ramp and to the extraction, which is not the one behind the kit's tables. The two parts have not been measured apart here.

One run of `make liberty` with six workers, outside CI, took 11.8 min wall and 65.6 min CPU for the three slices in both sets at both corners. That is over the specification's budget of 40 core-minutes for the whole library (`signoff/pending`, row `char:budget`), mostly because of the mirror's related-load grids. `.ci/run` prints the run count and times of its own run.

## Verilog models

The models of the arrays (`verilog/icc_add8_mirror.v`, `verilog/icc_add8_dmla.v`) are written by hand and are not rebuilt. Each holds one instance of the slice's model per bit, connected by name.

`make verilog` writes `verilog/CELL.v` of each slice from the function table and the committed `liberty/iccarry_tt.lib`. Each output is a continuous assignment of its function, and each Liberty timing group becomes one `specify` path with the group's `sdf_cond` as its condition. The path delays are the `cell_rise` and `cell_fall` entries at an input slew of 96.6 ps and a load of 23.4 fF, the second point of each index. The mirror's `SN` paths whose tables follow the load on `CON` take `CON` at the capacitance of `CI` in the same Liberty (11.17 fF), because in the array `CON` drives the next slice's `CI`; the model says so in a comment above its `specify` block. Such a path is later when `CON` carries more, so a model of a slice whose `CON` drives a heavier net is early. The model is written from the committed Liberty rather than the rebuilt one, so that it equals the committed model whenever `signoff` finds the two Liberty files equal.

After a change to a cell or to the characteriser, run `make update-views`. It copies the rebuilt LEF and Liberty over the committed ones, writes the Verilog models from the new Liberty, and copies them too.

## Sizing study

The sizing study in `sizing/` fits the transregional model of Low voltage Dual Mode Logic: model analysis and parameter extraction (section 3.1) to simulated stack currents of `sg13_lv_nmos` and `sg13_lv_pmos`, derives the width ratios of 2-stacks and 3-stacks from its equal-current equation (section 3.2), and recomputes the logical effort of the unfooted Type A NOR3 and Type B NAND3 for SG13G2 (section 3.3). `make sizing` runs it and fails when `sizing/results.md` or `sizing/widths.tcl` would change. `sizing/results.md` holds every figure, and `sizing/widths.tcl` holds the ratios for the hand netlists. The drawn slices take the NMOS 2-stack ratio as two fingers of 0.69 um in their carry gates, and the mirror's PMOS as two fingers of 1.12 um, the most that its band holds; both netlists cite `sizing/widths.tcl` for these widths. After a change, run `make update-sizing` and commit the two files with `sizing/fits.png`.

| Step | Script | Output |
|---|---|---|
| stack current sweeps, VT | `sizing/sweep.tcl` | `build/sizing/sweep_*.csv`, `vt.csv` |
| fits in two windows, ratios | `sizing/fit.py` (scipy) | `build/sizing/fits.json`, `ratios.csv` |
| direct width search | `sizing/ratio_check.tcl` | `build/sizing/ratio_check.csv` |
| beta, g and p, delay against fanout | `sizing/logical_effort.tcl` | `build/sizing/logical_effort.md` |
| results, widths and plot | `sizing/report.py` (matplotlib) | `build/sizing/results.md`, `widths.tcl`, `fits.png` |

The fits must hold every point of each window within 10% of the simulated current, and the ratio check holds equation 3 within 15% of the direct width search, which splits each stack device into fingers near the reference's width. The same search with one wide finger per device runs beside it. A ratio that misses is listed in `signoff/pending` as `study:sizing/ratio:DEVICE/KEY` (with `/one_finger` for the second search), and a window that misses as `study:sizing/fit:STACK/WINDOW`. The checks then report it and go on. Two NMOS ratios at the near-threshold supply miss in the one-finger search and are listed, because the current per micron of `sg13_lv_nmos` follows the finger width. The logical-effort check holds each simulated `g` and `p` within a factor of 1.5 of the computed value.

The Python parts run in a virtual environment in `build/venv`, which `make` creates from `sizing/requirements.txt` with numpy, scipy and matplotlib from PyPI. It needs the `venv` module of Python 3 (Debian's `python3-venv`), which `.ci/run` installs where it is missing. `make sizing-test` runs the Python unit tests, and `make test` includes them.

## Testbenches

| Testbench | Cell | Figures | Limit |
|---|---|---|---|
| `benches/flip2.sp` | `icc_flip2_mirror` | `errors`, outputs off by more than 10% of VDD over all eight input states with both bits driven alike; `worst_offset_v` | `errors` at most 0 |
| `benches/add8_static_mirror.sp` | `icc_add8_mirror` | ripple figures below | `errors` at most 0 |
| `benches/add8_static_dmla.sp` | `icc_add8_dmla`, `KA` and `KSA` tied high | ripple figures below | `errors` at most 0 |
| `benches/add8_kit_fa.sp` | per bit two `sg13g2_xor2_1`, three `sg13g2_nand2_1` and one `sg13g2_nand3_1` | ripple figures below | `errors` at most 0, held by `benches/add8_check.tcl` |
| `benches/add8_kit_aoi.sp` | per bit `sg13g2_a21oi_1` (even bits) or `sg13g2_o21ai_1` (odd bits) for the carry, with `sg13g2_xor2_1`, `sg13g2_xnor2_1`, `sg13g2_nor2_1` and `sg13g2_nand2_1` | ripple figures below | `errors` at most 0, held by `benches/add8_check.tcl` |
| `benches/add8_dynamic_tied.sp` | `icc_add8_dmla` in dynamic mode with `KSA` tied to `KA`, once with conditioned and once with held operands | dynamic figures below | `errors` of the conditioned case at most 0 |
| `benches/add8_dynamic_delayed.sp` | `icc_add8_dmla` in dynamic mode with `KSA` rising 2 ns after `KA`, with conditioned, held and high operands | dynamic figures below | stretch rows only |
| `benches/add8_dynamic_period.sp` | the conditioned case with `KSA` tied to `KA`, its whole cycle scaled from 4 ns down to 1 ns | `min_period_ps` | stretch row only |
| `benches/iddq_dmla.sp` | `icc_fa_dmla`, `KA` and `KSA` tied high | `max_na`, the worst quiescent current over the eight input states, and `state_ABC_na` for each state | `max_na` at most 20 nA |
| `benches/add8_static_dmlb.sp` | `icc_add8_dmlb`, `KB` and `KSB` tied low | ripple figures below | `errors` at most 0 |
| `benches/add8_dynamic_dmlb_tied.sp` | `icc_add8_dmlb` in dynamic mode with `KSB` tied to `KB`, conditioned (a `sg13g2_or2_1` with `KB`) and held operands | dynamic figures, with `fall_ps_per_bit` and times from `KB` falling | `errors` of the conditioned case at most 0 |
| `benches/add8_dynamic_dmlb_delayed.sp` | as above with `KSB` falling 2 ns after `KB`, and operands forced low while `KB` is high | dynamic figures | stretch rows only |
| `benches/add8_dynamic_dmlb_period.sp` | the conditioned Type B case with `KSB` tied, its cycle scaled from 4 ns to 1 ns | `min_period_ps` | stretch row only |
| `benches/iddq_dmlb.sp`, `benches/iddq_add8_dmlb.sp` | `icc_fa_dmlb` and `icc_add8_dmlb`, `KB` and `KSB` tied low | `max_na` | 20 nA and 160 nA |
| `benches/iddq_add8_dmla.sp` | `icc_add8_dmla`, `KA` and `KSA` tied high | `max_na`, the worst quiescent current over the quiescent current vectors, and `worst_vector` | `max_na` at most 160 nA |
| `benches/sum_load.tcl` | `icc_fa_mirror`, a command bench that writes and runs its own deck | `misses`, `CI` to `SN` delays more than 5% or 2 ps from the Liberty, with `SN` at 5 fF and `CON` at 5 fF, at the capacitance of `CI` and at its `max_capacitance`, `A` and `B` in both propagate states and a straight ramp on `CI` whose 20-80% slew is 96.6 ps; `worst_error_pct` | `misses` at most 0 |

`signoff` runs each testbench at both corners on the extracted netlist. While you work on one, `signoff sim signoff/iccarry.toml flip2 --corner tt` prints its figures.

### Ripple benches

The four ripple decks form the static array bench (`add8_static`, the two drawn arrays) and the kit bench (`add8_kit`, the two ripples of kit cells). Each deck runs one ripple, and all four share the same drivers, loads and vectors. `benches/add8.tcl` writes the decks, the vectors and the expected outputs, and `make update-benches` copies them into `benches/` and `tests/cases/`. `signoff` compares the committed files with the rebuilt ones.

The kit cells are extracted the same way as the project's cells. `signoff` extracts each kit cell that a deck names from the kit's layout with Magic, which gives the netlist that `signoff extract signoff/iccarry.toml sg13g2_xor2_1` writes to `build/extracted/`. The a21oi/o21ai ripple takes complemented operands on even bits, so that the NAND gives the true OR and the NOR the true AND for its a21oi. Its carry alternates in sense from bit to bit, as the mirror array's does, and every sum is true.

| Setting | Value |
|---|---|
| vectors | 49, each held 6 ns after 1 ns of settling: an all-zero start, `A0` rising and falling with every other bit killing the carry, a rising and a falling full ripple for each of `A = 0xFF, B = 0x00` and `A = 0x00, B = 0xFF`, and 40 random additions from a 31-bit linear congruential generator with seed 20261223 |
| drivers | one `sg13g2_inv_1` per input, on its own supply, driven by a source with 20 ps edges |
| loads | 5 fF on every sum and on `CO` |
| sampling | every output 20 ps before the next vector, within 10% of VDD of the expected rail |
| integration | largest step 10 ps |

The expected outputs of each drawn array come from its own Verilog model, run with its `specify` delays in Icarus (`tests/cases/add8_expected_*.txt`). A unit test holds them against an adder written apart from both, on every vector. The kit ripples are held against a plain sum.

`benches/add8_measure.tcl` runs after each deck (the bench's `post`) and reads the waveforms that the deck writes with `wrdata`:

| Figure | Measurement |
|---|---|
| `errors` | sampled outputs that are not within 10% of VDD of the expected rail |
| `rise_ps_per_bit`, `fall_ps_per_bit` | slope of a least-squares line through the arrival of the carry into bits 1 to 8 against the bit index, for a rising and a falling carry in, the worse of the two patterns; each arrival is the last crossing of VDD/2 in the vector |
| `ci_to_s7_ps` | from `CI` crossing VDD/2 to the last crossing of `S7`, the worst of the four ripples |
| `energy_fj_per_add` | energy from the ripple's own supply over the 40 random vectors, divided by 40; it holds for these 40 additions only and moves with the draw |
| `event_fj` | energy from the ripple's supply over the two event vectors (drawn arrays only) |
| `area_um2_per_bit` | the array's LEF size over 8, or for the kit ripples the kit's LEF sizes of their cells over 8, unplaced |

The mirror array's carry alternates in sense, so each of its figures per bit is the mean of a falling and a rising stage.

`make test` then runs `benches/add8_check.tcl` on the runs of `signoff run`. It fails when a kit ripple has an error at either corner, because `signoff` holds only rows on the project's own cells, and it holds each drawn array's figures against its slice's Liberty:

| Figure | Second source | Tolerance |
|---|---|---|
| carry delay per bit, each sense | the slice's conditionless `CI` to carry arc for the same edge, at the `CI` capacitance of the next slice and the slew that the chain settles to by the arc's own transition tables; the mean of the falling and the rising arc for the mirror | 30% |
| `event_fj` | the slice's `A` to sum internal energy with `B` and `CI` low, rising plus falling, at an input slew of 96.6 ps and a 5 fF load, plus the load's C V² once | 25% |

### Ripple comparison

The table below is the one that `benches/add8_check.tcl` printed after `signoff run` in `make test` on 2026-12-23, on the 14-track slices whose carry stacks are drawn as fingers (the commit "Draw the mirror and DML Type A carry stacks as fingers at the sizing step's widths"). The decks are deterministic, so `make test` prints the same table until a cell, a bench or a model changes.

| Ripple | Corner | Rising carry (ps/bit) | Falling carry (ps/bit) | CI to S7 (ps) | Energy (fJ/addition) | Area (um2/bit) |
|---|---|---|---|---|---|---|
| mirror (`icc_add8_mirror`) | tt | 114.6 | 115.5 | 995 | 139.1 | 54.84 |
| mirror (`icc_add8_mirror`) | ss | 183.3 | 184.7 | 1591 | 111.8 | 54.84 |
| DML Type A, static (`icc_add8_dmla`) | tt | 95.0 | 395.4 | 3216 | 143.6 | 54.84 |
| DML Type A, static (`icc_add8_dmla`) | ss | 151.8 | 648.7 | 5274 | 114.7 | 54.84 |
| DML Type B, static (`icc_add8_dmlb`) | tt | 260.2 | 105.3 | 2152 | 176.7 | 54.84 |
| DML Type B, static (`icc_add8_dmlb`) | ss | 438.6 | 169.4 | 3621 | 141.8 | 54.84 |
| kit full adders (xor2, nand2, nand3) | tt | 117.2 | 169.8 | 1275 | 191.1 | 59.88 |
| kit full adders (xor2, nand2, nand3) | ss | 188.1 | 277.8 | 2084 | 153.5 | 59.88 |
| kit a21oi and o21ai | tt | 110.9 | 96.3 | 856 | 157.8 | 52.62 |
| kit a21oi and o21ai | ss | 174.9 | 155.6 | 1358 | 126.7 | 52.62 |

Every ripple added all 49 vectors right at both corners. The drawn arrays' areas are their bounding boxes, and the kit ripples' areas are the sums of their cells' LEF sizes, unplaced and unrouted.

At `tt` the mirror now beats the kit full-adder ripple in every figure, and comes within 4% of the kit's a21oi/o21ai chain on a rising carry (114.6 against 110.9 ps per bit), but its falling carry is 1.2 times slower than that chain's (115.5 against 96.3 ps), so a whole ripple from `CI` to `S7` takes 995 ps against 856 ps. It adds for 12% less energy than that chain (139.1 against 157.8 fJ) in 4% more area (54.84 against 52.62 um2). Note that the fingers nearly double the carry gate's drive but cut its delay by a quarter only, because `CON` also carries the sum gate's fixed load and the fingers' own drain capacitance grows with them. The DML Type A array rises faster than the kit chain (95.0 against 110.9 ps per bit), but its static falling carry goes through the 0.30 um complementary pull-up and takes 395.4 ps per bit. Its dynamic mode, which it exists for, is in the section Dynamic-mode study. The DML Type B array is the mirror image: its static falling carry goes through the sized pull-up and takes 105.3 ps per bit, its rising carry through the 0.30 um pull-down and takes 260.2 ps, and on the bench's 40 random additions it takes 23% more energy than the Type A array (176.7 against 143.6 fJ). In static mode it misses the kit chain in every figure. The Type B rows come from the clean-clone `.ci/run` of the commit "Name the Type B cases in the README's list of unit tests" (the same figures as in that of the commit that added the Type B slice), whose `add8_check.tcl` printed them, and the Type B second sources agreed within 4.8%.

The second sources agreed within 8.2%: every delay per bit was 3.1% to 8.2% above its Liberty prediction, and every event energy 1.5% to 3.8% above (`make test` on 2026-12-23 after the characteriser's charge repair).

### Before and after the stack widths

The ripples were measured on the same vectors, drivers and loads before and after the carry stacks took the sizing step's widths. Before, every carry device was one finger at the floor on the 13-track template (`make test` on 2026-12-23 at the commit that added the ripple benches, and a clean-clone `.ci/run` of the commit after it, which gave the same figures). After is the table above. The kit ripples gave the same figures in both runs.

| Ripple | Corner | Rising carry (ps/bit) | Falling carry (ps/bit) | CI to S7 (ps) | Energy (fJ/addition) | Area (um2/bit) |
|---|---|---|---|---|---|---|
| mirror, before | tt | 155.5 | 156.2 | 1315 | 115.0 | 50.92 |
| mirror, after | tt | 114.6 | 115.5 | 995 | 139.1 | 54.84 |
| mirror, before | ss | 248.5 | 249.6 | 2101 | 92.6 | 50.92 |
| mirror, after | ss | 183.3 | 184.7 | 1591 | 111.8 | 54.84 |
| DML Type A, static, before | tt | 114.6 | 338.5 | 2765 | 133.6 | 50.92 |
| DML Type A, static, after | tt | 95.0 | 395.4 | 3216 | 143.6 | 54.84 |
| DML Type A, static, before | ss | 185.0 | 556.0 | 4538 | 106.9 | 50.92 |
| DML Type A, static, after | ss | 151.8 | 648.7 | 5274 | 114.7 | 54.84 |

The fingers cut the mirror's carry delay per bit by 26% at both corners, for 21% more energy per addition and 7.7% more area. The DML Type A array gains 17% on its rising carry (18% at `ss`), which runs through the fingered evaluation network in both modes, and loses 17% on its static falling carry, because the wider evaluation devices add drain capacitance to `CON` while the 0.30 um pull-up stays as it is (fourth review, finding F6). The falling carry is reported and not targeted, since the DML slice is judged on its dynamic ripple.

### Dynamic ripple benches

In dynamic mode `KA` is low for a 1 ns precharge and high for a 3 ns evaluation. Each array copy of a deck has its own supply, and its own clock drivers on a supply of their own: a `sg13g2_buf_4` for `KA`, another for `KSA` where it is delayed, and the `sg13g2_and2_1` that gates `CI` with `KA`, as the mode driver will. The raw operands change at the start of each precharge and reach the array in one of three ways:

| Operand case | Path from the raw operand to the array | During precharge |
|---|---|---|
| conditioned | a `sg13g2_and2_1` with `KA`, on a supply of the gates' own | low |
| held | straight | the new operand, held through precharge and evaluation |
| high | a `sg13g2_or2_1` with `KA` inverted by a `sg13g2_inv_1`, on a supply of the gates' own | high, as from a predecessor that is high in precharge (fourth review, finding F4) |

The gates are driven from `KA`, never from the raw clock (fourth review, finding F3), and their energy is printed apart from the array's. After the 49 vectors the clock stops low for 2 ns and the array leaves dynamic mode (`KA` and `KSA` rise for good), as the mode driver does when `DYN` is lowered with the clock stopped. Ten vectors (both full ripples in both senses and four random additions) then run at the static bench's 6 ns period with the operands still passing through their gates. `benches/add8_dynamic.tcl` writes the decks, and `benches/add8_dynamic_measure.tcl` reads their waveforms:

| Figure | Measurement |
|---|---|
| `errors` | outputs sampled 20 ps before each precharge and before each exit vector ends, against the array's Verilog model (the expected outputs of the static bench) |
| `rise_ps_per_bit` | slope of the carry arrivals against the bit index in the two full ripples, the worse of the two |
| `ka_to_carry_ps` | from `KA` crossing VDD/2 to the last crossing of any carry after it, in either direction, the worst cycle; every carry of a conditioned case must be precharged low when `KA` rises, and only held operands may keep one high |
| `ka_to_sum_ps` | from `KA` to the last crossing of any sum in the evaluation, the worst cycle; a sum that an early carry turned the wrong way settles only after its restore |
| `sum_margin_ps` | from the last carry to `KSA` rising, the least over all cycles; negative where `KSA` is tied to `KA` |
| `energy_fj_per_add` | the array's supply over the 40 random cycles, divided by 40; it holds for these 40 additions only and moves with the draw |
| `gate_fj_per_add` | the operand gates' supply over the same cycles, where the case has gates |
| `clock_fj_per_add` | the clock drivers' supply over the same cycles, which charges the clock tracks and the `CI` gate |
| `total_fj_per_add` | the sum of the array's, the clock drivers' and the gates' energy |
| `precharge_fj_per_add` | the array's supply from the start of each random cycle to `KA` rising |
| `contention_fj_per_add` | the precharge energy of a held or high case less that of the conditioned case |
| `sum_contention_fj_per_add` | the array's supply from the last carry to `KSA` rising, where the precharging sum gates fight their evaluation networks; a lower bound, because the fight before the last carry is not told apart from switching |
| `min_period_ps` | the shortest scaled cycle at which every vector adds, and every longer one too (scales 1, 0.75, 0.625, 0.5, 0.375 and 0.25 of the 4 ns cycle); the raw operands change 250 ps after the raw clock falls, unscaled |

The ripple timing of the high case is not measured, because its carries do not precharge. Its errors, energies and contention are.

The Type B array has decks of its own (`add8_dynamic_dmlb_tied`, `_delayed`, `_period` and `_second`), built the same way with the levels turned over. `KB` is high for the 1 ns precharge, in which every carry and sum is discharged high, and low for the 3 ns evaluation, in which they only fall. Conditioned operands and `CI` pass through a `sg13g2_or2_1` with `KB`, so they are high in precharge and fall only after `KB` falls. The wrong-level case (`low`) forces the operands low while `KB` is high, through a `sg13g2_and2_1` with `KB` inverted, as from domino outputs or Type A slices. A delayed `KSB` falls 2 ns after `KB`. Every time is taken from `KB` falling, under the same figure names (`ka_to_carry_ps`, `ka_to_sum_ps`), and the carry delay per bit is `fall_ps_per_bit`, taken from the two full ripples whose carries all fall (vectors 5 and 8). To leave dynamic mode the clock stops with `KB` high for 2 ns, then `KB` and `KSB` fall for good.

### Dynamic-mode study

The table gives each case of the Type A array at both corners, from `signoff sim` runs of the three decks on 2026-12-23 with the operand gates on a supply of their own, beside the static array of the ripple comparison. The decks are deterministic, so `make test` gives the same figures. Energies are per addition over the 40 random vectors, in fJ, and times in ps. The array energy is drawn by the array alone, the operand gates and the clock drivers (with the `CI` gate) have columns of their own, and the precharge and contention columns are parts of the array energy.

| Case | Corner | Errors | Carry per bit | `KA` to last carry | `KA` to last sum | Sum margin | Array energy | Operand gates | Clock drivers | Precharge | Contention | Sum contention |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| conditioned, `KSA` tied (adopted) | tt | 0 | 94.8 | 880 | 1098 | -880 | 355.5 | 208.1 | 148.2 | 191.5 | | |
| held, `KSA` tied | tt | 0 | 94.9 | 858 | 1080 | -858 | 729.8 | | 99.7 | 703.9 | 512.3 | |
| conditioned, `KSA` delayed | tt | 0 | 95.4 | 881 | 931 | 1090 | 828.6 | 203.7 | 180.6 | 206.5 | | 446.7 |
| held, `KSA` delayed | tt | 0 | 95.4 | 858 | 909 | 1135 | 1263.5 | | 132.3 | 716.4 | 509.9 | 493.1 |
| high, `KSA` delayed | tt | 10 | | | | | 1806.1 | 324.0 | 145.9 | 1138.5 | 931.9 | |
| static (`add8_static_dmla`) | tt | 0 | 95.0 rising, 395.4 falling | | | | 143.6 | | | | | |
| conditioned, `KSA` tied (adopted) | ss | 0 | 151.6 | 1411 | 1773 | -1411 | 283.8 | 164.9 | 117.0 | 152.7 | | |
| held, `KSA` tied | ss | 0 | 151.8 | 2431 | 2552 | -2431 | 415.1 | | 80.1 | 391.1 | 238.5 | |
| conditioned, `KSA` delayed | ss | 0 | 152.6 | 1412 | 1496 | 544 | 504.4 | 161.7 | 143.2 | 164.8 | | 200.0 |
| held, `KSA` delayed | ss | 0 | 152.5 | 2427 | 2551 | -439 | 684.3 | | 106.2 | 401.4 | 236.7 | 237.5 |
| high, `KSA` delayed | ss | 38 | | | | | 947.0 | 251.1 | 117.1 | 567.0 | 402.3 | |
| static (`add8_static_dmla`) | ss | 0 | 151.8 rising, 648.7 falling | | | | 114.7 | | | | | |

The library adopts conditioned operands with `KSA` tied to `KA`. It adds every vector at both corners, leaves dynamic mode correctly, and its array takes the least energy of the dynamic cases at both corners (355.5 fJ at `tt` against 828.6 fJ with the delayed `KSA`). Counting its operand gates and clock drivers, it takes 711.8 fJ in all at `tt` against 829.5 fJ for held operands, but at `ss` the held operands, which need no gates, take less in all (495.2 against 565.7 fJ). Its shortest period is 2.0 ns at `tt` and 3.0 ns at `ss` (`signoff sim` of `add8_dynamic_period` on 2026-12-23, with the 1 ns and 3 ns phases scaled together and the raw operands changing 250 ps after the raw clock falls). A delayed `KSA` does not hold the sums back: the sum gate's 0.74 um evaluation network overcomes its 0.30 um precharge device, so every sum has settled 931 ps after `KA` at `tt`, long before `KSA` rises at 2 ns, and the fight until then costs 447 fJ per addition. Tying `KSA` to `KA` lets an early carry turn a sum the wrong way, and the sum's static network restores it 1098 ps after `KA`, later than with the delayed `KSA` but with no delay chain in the driver.

Dynamic mode removes the static falling carry (395.4 ps per bit at `tt`), because every carry is precharged low and only rises. The rising carry per bit is the same as in static mode. A whole addition in the adopted case settles 1.10 ns after `KA` at `tt`, against 3.22 ns from `CI` to `S7` in static mode. Its array takes 2.5 times the static energy, 192 fJ of it during the precharge, and 5.0 times with the operand gates and clock drivers. Held operands fight the precharge device (512 fJ of contention per addition at `tt`, 238 fJ at `ss`). At `ss` a carry that a held operand kept from precharging can fall as late as 2.43 ns after `KA`, so with the delayed `KSA` their sum margin is -439 ps, and their last sum settles 2.55 ns after `KA`, against 1.77 ns for conditioned operands. Operands that are high in precharge add wrongly (10 errors at `tt`, 38 at `ss`) and cost 932 fJ of contention per addition at `tt`, as the plan predicts for such predecessors.

The Type B array runs the same study with the levels turned over (section Dynamic ripple benches). The table below comes from the clean-clone `.ci/run` of the commit "Name the Type B cases in the README's list of unit tests" (the same figures as in that of the commit that added the Type B slice), with every time taken from `KB` falling and the carry delay per bit from the falling full ripples.

| Case | Corner | Errors | Carry per bit | `KB` to last carry | `KB` to last sum | Sum margin | Array energy | Operand gates | Clock drivers | Precharge | Contention | Sum contention |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| conditioned, `KSB` tied (adopted) | tt | 0 | 105.0 | 970 | 1104 | -970 | 349.3 | 225.6 | 155.1 | 104.3 | | |
| held, `KSB` tied | tt | 0 | 105.5 | 955 | 1090 | -955 | 1081.4 | | 106.8 | 981.6 | 877.3 | |
| conditioned, `KSB` delayed | tt | 0 | 105.5 | 969 | 2082 | 1009 | 1275.3 | 220.0 | 188.1 | 116.1 | | 870.1 |
| held, `KSB` delayed | tt | 0 | 105.8 | 953 | 2100 | 1043 | 2141.9 | | 140.1 | 978.3 | 862.2 | 1011.3 |
| low, `KSB` delayed | tt | 0 | | | | | 2410.1 | 353.5 | 147.2 | 1425.3 | 1309.2 | |
| static (`add8_static_dmlb`) | tt | 0 | 260.2 rising, 105.3 falling | | | | 176.7 | | | | | |
| conditioned, `KSB` tied (adopted) | ss | 0 | 169.0 | 1561 | 1790 | -1561 | 280.0 | 178.2 | 123.2 | 86.0 | | |
| held, `KSB` tied | ss | 0 | 169.6 | 1537 | 1766 | -1537 | 547.8 | | 86.4 | 488.1 | 402.1 | |
| conditioned, `KSB` delayed | ss | 0 | 170.0 | 1560 | 2126 | 405 | 686.7 | 174.1 | 149.8 | 94.1 | | 367.8 |
| held, `KSB` delayed | ss | 0 | 170.4 | 1534 | 2155 | 460 | 1066.5 | | 112.9 | 487.0 | 392.9 | 491.8 |
| low, `KSB` delayed | ss | 15 | | | | | 1162.0 | 279.8 | 118.3 | 691.5 | 597.4 | |
| static (`add8_static_dmlb`) | ss | 0 | 438.6 rising, 169.4 falling | | | | 141.8 | | | | | |

The library adopts the same clocking for Type B: conditioned operands with `KSB` tied to `KB`. It adds every vector at both corners and takes the least array energy of the Type B cases (349.3 fJ at `tt`, against 1275.3 fJ with the delayed `KSB`). Its shortest period is 2.0 ns at `tt` and 3.0 ns at `ss`, as for Type A (`add8_dynamic_dmlb_period` in the same run). A delayed `KSB` holds the Type B sums back until it falls, 2.08 ns after `KB` at `tt`, and the half-won fight of the discharge device costs 870 fJ per addition meanwhile. Dynamic mode removes the slow static rising carry (260.2 ps per bit at `tt`), because every carry is discharged high and only falls, at 105.0 ps per bit. That is 11% slower than the Type A dynamic carry (94.8 ps), and on the bench's 40 random additions the array energies are close (349.3 against 355.5 fJ). Held operands cost the Type B array far more than the Type A one (877 fJ of contention per addition at `tt`, against 512 fJ), because its 0.30 um discharge device fights the sized pull-up. Operands forced low in precharge cost 1309 fJ of contention at `tt` and make 15 errors at `ss`, though none at `tt`.

The dynamic figures have a second source. `benches/add8_dynamic_second.tcl` writes `add8_dynamic_second`, a deck of its own with ideal raw clocks and operands, the same kit drivers and gates, only the two full ripples and the random additions, and no exit to static mode, which ngspice measures by itself with `meas`. After `signoff run`, `benches/add8_dynamic_check.tcl` holds each kind of figure of the adopted case, the held contention and the delayed sum contention against it, energies within 25% and times within 30%, as for the static ripples. The sum margins are worked by hand from the second deck's last carry (minus it with `KSA` tied, 2 ns less it with `KSA` delayed), and the shortest period from its last sum, as the shortest period of the deck whose evaluation phase, less the 20 ps sampling lead, holds that sum, which must lie within one step of the deck's periods. For Type A, in the `signoff sim` runs of 2026-12-23 every energy agreed within 7.4% (the precharge was the furthest), every time within 1%, the margins within 9.3%, and the hand calculation gave 1.5 ns at `tt` and 2.5 ns at `ss`, one step below the deck's periods. For Type B, in the clean-clone `.ci/run` of the commit "Name the Type B cases in the README's list of unit tests", every energy agreed within 13% (the precharge at `tt`, 104.3 against 119.8 fJ), every time within 0.5%, the margins within 9.7%, and the hand period was again one step below. `signoff run` runs a bench only for the rows that name its figures, so the stretch row `add8_dynamic_second_carry` names the second deck's last carry, which must come within the 3 ns evaluation. In the clean-clone `.ci/run` of the commit that added this row, the second deck ran about 7.8 minutes a corner on one core each, while other runs shared the machine (budget row `budget:benches`). The dynamic Liberty's energies are compared with ngspice by `signoff`'s own `arcs` check.

### Quiescent current benches

The quiescent current decks hold the DML Type A slice and array in static mode, with `KA` and `KSA` tied high, and the Type B slice and array with `KB` and `KSB` tied low. The Type B decks use the same 32 vectors, because the coverage depends only on the additions. Each deck sets its inputs with `alter`, takes one operating point per input state or vector, and prints the worst current in nA. The current of a point is the one delivered by the supply, by both clock sources and by every input source held high, because the gate leakage that a high input drives into the cell is drawn from the supply that drives it. The characteriser's leakage counts the same currents apart from the clocks, whose share is below 0.1%.

A slice in static mode draws only the leakage of its off devices, while a node that a precharge device fights draws tens of microamps. At `tt` and `ss` the bound of 20 nA a slice, and 160 nA for the eight slices of the array, therefore lies at least seven times above the clean slices and more than a thousand times below such a fight. A faster or hotter die leaks more than these bounds allow. At the kit's fast corner (`mos_ff`, 1.32 V, 125 C) the same decks on the extracted slices, run outside CI, gave 57.5 nA for the clean Type A slice, 90.5 nA for Type B, and 435 nA and 620 nA for their arrays, so screen such a die with bounds of its own.

The slice deck runs all eight states of `A`, `B` and `CI`. The array's 131,072 input states do not fit the budget (fourth review, finding F5), so `benches/iddq.tcl` draws additions from the ripple benches' generator with seed 20261224 until every one of the eight slices has gone through all eight of its states, counting the carry that the lower bits give each slice. That takes 32 vectors, which are kept in `tests/cases/iddq_vectors.txt`. The generator fails when 200 draws do not reach every state. `make benches` writes the decks and the vectors into `build/iddq/`, and `make update-benches` copies them into `benches/` and `tests/cases/`.

| Bench | Corner | Clean (nA) | Under `data_gated_precharge` (uA) | Run time in `signoff` |
|---|---|---|---|---|
| `iddq_dmla` | tt | 0.411 (state 111) | 63.7 (state 011) | 0.3 s |
| `iddq_dmla` | ss | 1.396 (state 001) | 35.3 (state 011) | 0.3 s |
| `iddq_add8_dmla` | tt | 3.08 (vector 7) | 254.8 (vector 13) | 10.8 s |
| `iddq_add8_dmla` | ss | 10.37 (vector 8) | 141.3 (vector 13) | 9.0 s |
| `iddq_dmlb` | tt | 0.376 (state 101) | | |
| `iddq_dmlb` | ss | 2.771 (state 110) | | |
| `iddq_add8_dmlb` | tt | 2.87 (vector 0) | | |
| `iddq_add8_dmlb` | ss | 18.65 (vector 7) | | |

The Type B figures come from the clean-clone `.ci/run` of the commit "Name the Type B cases in the README's list of unit tests", where each agreed with its Liberty leakage within 0.01%. No fault is planted in the Type B slice.

`make test` then runs `benches/iddq_check.tcl` on the runs of `signoff run`. It holds each state of the slice, and its worst, against the `leakage_power` of the same state in the Liberty of the corner divided by VDD, and the array's worst against the greatest sum of its slices' Liberty leakage over the same vectors. Each must agree within 5%. In the run that gave the clean figures above, every state agreed within 0.1%, and the array within 0.07% on the same worst vector (7 at `tt`, 8 at `ss`).

## Tests

`tclsh tests/run.tcl` (or `make unit`) runs the unit tests of the template reader, the LEF writer, the GDS reader and template check, the testbench's counting logic, the ripple benches' vectors, expected outputs, measurement and second-source check, the dynamic benches' measurement, second-source deck and check for both DML arrays (each limit just inside and just past, the bench above and below its second source, a swapped margin sense, a missing, garbled or zero figure, and the Type B levels, falling ripples and wrong-level case on ideal waveforms), the quiescent current vectors, decks and second-source check, the characteriser, the ratio check and the logical-effort arithmetic. The ripple measurement is run end to end on waveforms of ideal arrays, and the second-source check on a small Liberty file (`tests/cases/add8_check/`) whose predictions are worked by hand in the test. The quiescent current tests pass the coverage check on a hand-made set of nine additions that reaches every slice state and fail it one state short, and run both decks in ngspice on stand-in cells of resistors whose draw is worked by hand, with the worst state or vector first and last. The characteriser's tests run ngspice on small resistor and capacitor decks to show that an ngspice error, a missing measure and a garbled result each stop a run, characterise a carry gate alone on a two-by-two grid so that the side-state screen runs end to end, check each edge's energy against a second simulation, find the arcs, kept edges and conditions of the dynamic set, refuse a garbled condition set, characterise the DML Type A slice in that set on a two-by-two grid, write the Type B arc decks that start from all inputs high and refuse a rising phase that would, hold the supply charge to a resistor and capacitor worked by hand and one large-load point of the kit inverter to a fine run, read a cell's size from LEF files of many macros, compare every `specify` delay of the committed models with its Liberty entry, write and read back tables with a related output's load as their third index, characterise the mirror slice with two such loads on a two-by-two grid, and show that the pool reads a short run while a long one still runs. The sum load bench's tests hold its comparison just inside and just past 5% and 2 ps, with the worst error first and last, on a small Liberty worked by hand, and refuse a garbled or missing result. One of them times two chained mirror slices in OpenSTA and is a listed miss (`sta:related_output_load`). A test that is known to fail is listed in `tests/misses.txt` with its reason, and is reported but does not fail the run.

The design review of the plan, with the failing case, fix and covering test of each finding, is kept in `doc/design_review.rst`.
