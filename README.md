# iccarry

iccarry is a cell library for IHP SG13G2 that answers one question for a datapath team: which full-adder topology to tile as a pitch-matched ripple-carry slice. Four adders are compared after extraction beside the kit's own cells: a static mirror adder (24 transistors), a domino adder (20) and Dual Mode Logic adders of Type A and Type B (30). The library also holds DML carry-only majority slices, a DML NAND3, NOR3 and inverter, and a mode driver.

Every slice is drawn from hand-written SPICE netlists with the kit's `sg13_lv_nmos` and `sg13_lv_pmos` devices, placed by Magic Tcl procedures from the kit's device generators, and signed off with `signoff`.

## What is built

| Cell | Function | Devices | Size | State |
|---|---|---|---|---|
| `icc_fa_mirror` | `SN = !(A^B^CI)`, `CON = !maj(A,B,CI)` | 24 | 6.24 by 8.16 um | drawn at the kit's `_1` drive; `drc`, `lvs`, `pex`, `lef`, `original` and `rebuilt` pass |
| `icc_add8_mirror` | 8-bit ripple adder of eight mirror slices, operands `A0 AN1 ... AN7`, sums `SN0 S1 ... S7`, true `CO` | 192 | 49.92 by 8.16 um | tiled by abutment; the same checks pass |
| `icc_flip2_mirror` | two mirror slices, the second flipped about its vertical axis | 48 | 12.48 by 8.16 um | layout test of flipped abutment; the same checks pass, and the `flip2` testbench stands in for `logic` |

The states above are those of `signoff run signoff/iccarry.toml` as `.ci/run` calls it. The netlists of the other five slices are drafted in `cells/` for the column budget in `doc/template.md` and are not drawn yet; their function was checked once in ngspice at the typical corner, outside CI. Everything else of the first release is listed in `signoff/pending`, one row per missing cell, array, bench, study part, view and fault, with its reason.

## Tools

You need these on your path:

| Tool | Used for |
|---|---|
| Magic 8.3 with the kit's `ihp-sg13g2.magicrc` | layout and LEF |
| ngspice 45 | characterisation and testbenches |
| KLayout | the kit's DRC deck, run by `signoff` |
| OpenROAD | pin access and the routed block |
| `signoff` | sign-off of every view |
| tclsh 8.6, make, python3 | build and tests |

The kit is read from `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). `.ci/run` installs make, Tcl and Python from Debian's packages where they are missing, and stops with a message when Magic, ngspice, KLayout, `signoff` or the kit is absent, because those come with the machine and not from a package registry.

`signoff` is the project's sign-off. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

## Set-up and use

On a fresh machine two commands do all the work:

```
make          # build every cell's views into build/
make test     # unit tests, template check, then signoff run signoff/iccarry.toml
```

`make` draws each cell into `build/gds/CELL.gds` and writes its abstract to `build/lef/CELL.lef`. The committed abstracts in `lef/` must equal the rebuilt ones, which `signoff` checks. After a change to a layout or the template, run `make update-views` and commit `lef/` and `tests/cases/icc_fa_mirror.magic.lef`, the LEF writer's round-trip case.

`.ci/run` is what continuous integration runs. It builds the views, calls `make test`, prints `signoff/pending`, and ends with each step's run count, wall time and CPU time and a line `N passed, N failed`.

## Slice template

All slices share `layout/template.tcl`. It holds every number of the template once, and the layout procedures, the LEF writer and the template check read it from there. The numbers were chosen from the column budget of all six slices in `doc/template.md`, which also says what limits them.

| Key | Value | Meaning |
|---|---|---|
| `height` | 8.16 um (17 Metal2 tracks) | two rows, VSS, VDD, VSS from bottom to top |
| `track_pitch`, `track_offset` | 0.48 um, 0.24 um | Metal2 track `k` is centred at `0.24 + 0.48 k` |
| `pitch_tracks` | 13 | bit pitch, 6.24 um |
| rails | VSS 0 to 0.44, VDD 3.86 to 4.30, VSS 7.72 to 8.16 um | Metal1, inside the boundary |
| `nwell` | 2.25 to 5.91 um | NWell band, equal at both sides |
| `nmos_band`, `pmos_band` | 0.58 to 1.32, 2.60 to 3.72 um | diffusion of the lower row, mirrored above; the kit's `_1` widths of 0.74 um and 1.12 um |
| `levels` | 1.54, 1.96, 2.38 um | Metal1 levels in the lower gap, mirrored above |
| `carry_y` | 1.96 um | `CI` stub at the left edge, carry out at the right edge |
| `clock_y` | `K` 2.38, `KS` 5.78 um | Metal1 feed-throughs of the carry row and the sum row |
| `clocks` | per slice type | the clock pins a type carries: domino and Type A `KA KSA`, Type B `KB KSB`, majority slices their carry clock, mirror none |
| `supply_tracks` | `VSS` 0, `VDD` 12 | full-height Metal2 straps with Via1 onto their rails |
| `pin_tracks` | `A` 3, `B` 7, `S` 1 | Metal2 pin tracks |
| `taps`, `tap_edge` | VSS 5.67 to 6.05 um, VDD 5.67 to 6.00 um; 0.19 um | substrate and NWell taps at the rails beside the chains, the substrate taps 0.52 um tall and 0.19 um from the top and bottom edges |
| `edge_keepout` | 0.14 um | least distance of any other metal, poly or diffusion from a side edge |

The template reader (`layout/template_read.tcl`) refuses a template whose device bands are narrower than 0.74 um (NMOS) or 1.12 um (PMOS), whose clock levels are not exactly `K` and `KS` on levels of their rows, or whose `clocks` map names another level. It also maps a cell name to its slice type (`icc_fa_dmla` and `icc_add8_dmla` are `dmla`, `icc_maj_dmla` and `icc_carry8_dmla` are `maj_dmla`).

Only the rails, the NWell band, the carry stubs and the clock tracks of the cell's type reach a side edge. The template check (`layout/template_check.tcl`, run by `make template-check`) reads each built slice and array and fails when any of these differs from the template, when a strap or its vias are missing, or when anything else comes closer than `edge_keepout` to a side. It also refuses Via2 and every layer from Metal3 up, because slices are wired in Metal1 and Metal2 only. Note that the NWell band does not match two kit rows, so arrays are placed as macros with a halo.

## Layout

`layout/slice.tcl` holds the procedures that every slice uses. `slice::frame` draws rails, taps, the NWell band, supply straps and the clock tracks of the cell's type. `slice::chain` places a transistor chain from `magic::gencell_makecell sg13g2::sg13_lv_nmos` or `sg13_lv_pmos`, and `slice::tie`, `slice::jumper`, `slice::gate_poly`, `slice::via1`, `slice::polycontact`, `slice::carry` and `slice::pin` draw the rest. `layout/array.tcl` adds `slice::draw_subcell`, `slice::tile` and `slice::place`, which place a slice a given number of times at the template pitch, flipped where asked, with no wire between bits. A cell's source `cells/CELL/CELL.tcl` is sourced by `layout/build.tcl`, which flattens the result and writes GDS.

The mirror slice places the carry gate in the lower row and the sum gate in the upper row. Gate columns that carry the same input in both rows (`A`, `B` and `CI`) have one poly line through both rows, so each input needs one contact and one Metal1 link. Diffusion jumpers run on Metal2 across the diffusion, and the drains of `CON` and `SN` meet on Metal2 in the gaps. The carry gate's output `CON` reaches the sum row on a Metal2 vertical beyond the end of both chains. Every device is 0.74 um (NMOS) or 1.12 um (PMOS) wide.

## Sign-off

`signoff/iccarry.toml` configures `signoff` for kind `cells` on kit `ihp-sg13g2`. It includes `signoff/iccarry.limits.toml`, the specification's corners, which is carried unchanged from the project's lock. The corners are:

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| `tt` | `mos_tt` | 1.20 V | 25 C |
| `ss` | `mos_ss` | 1.08 V | 125 C |

The stretch row `mirror_area` holds the mirror slice's area against the kit-cell full adder's 59.9 um² (two `sg13g2_xor2_1`, three `sg13g2_nand2_1` and one `sg13g2_nand3_1`). It is printed on every run and gates nothing. The model checks (`logic`, `liberty` and `arcs`) of the slice and the array wait for the characteriser and stand in `signoff/pending`.

## Testbenches

| Testbench | Cell | Figures | Limit |
|---|---|---|---|
| `benches/flip2.sp` | `icc_flip2_mirror` | `errors`, outputs off by more than 10% of VDD over all eight input states with both bits driven alike; `worst_offset_v` | `errors` at most 0 |

`signoff` runs each testbench at both corners on the extracted netlist. While you work on one, `signoff sim signoff/iccarry.toml flip2 --corner tt` prints its figures.

## Tests

`tclsh tests/run.tcl` (or `make unit`) runs the unit tests of the template reader, the LEF writer, the GDS reader and template check, and the testbench's counting logic. A test that is known to fail is listed in `tests/misses.txt` with its reason, and is reported but does not fail the run.

The design review of the plan, with the failing case, fix and covering test of each finding, is kept in `doc/design_review.rst`.
