# iccarry

iccarry is a cell library for IHP SG13G2 that answers one question for a datapath team: which full-adder topology to tile as a pitch-matched ripple-carry slice. Four adders are compared after extraction beside the kit's own cells: a static mirror adder (24 transistors), a domino adder (20) and Dual Mode Logic adders of Type A and Type B (30). The library also holds DML carry-only majority slices, a DML NAND3, NOR3 and inverter, and a mode driver.

Every slice is drawn from hand-written SPICE netlists with the kit's `sg13_lv_nmos` and `sg13_lv_pmos` devices, placed by Magic Tcl procedures from the kit's device generators, and signed off with `signoff`.

## What is built

| Cell | Function | Devices | State |
|---|---|---|---|
| `icc_fa_mirror` | `SN = !(A^B^CI)`, `CON = !maj(A,B,CI)` | 24 | drawn; `drc`, `lvs`, `pex`, `lef` and `original` pass in `signoff run signoff/iccarry.toml` as `.ci/run` calls it |

Everything else of the first release is listed in `signoff/pending`, one row per missing cell, array, bench, study part, view and fault, with its reason.

## Tools

You need these on your path:

| Tool | Used for |
|---|---|
| Magic 8.3 with the kit's `ihp-sg13g2.magicrc` | layout and LEF |
| ngspice 45 | characterisation and benches |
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
make test     # unit tests, then signoff run signoff/iccarry.toml
```

`make` draws each cell into `build/gds/CELL.gds` and writes its abstract to `build/lef/CELL.lef`. The committed abstracts in `lef/` must equal the rebuilt ones, which `signoff` checks. After a change to a layout or the template, run `make update-views` and commit `lef/`.

`.ci/run` is what continuous integration runs. It calls the same targets, prints `signoff/pending`, and ends with each step's run count, wall time and CPU time and a line `N passed, N failed`.

## Slice template

All slices share `layout/template.tcl`. It holds every number of the template once, and the layout procedures, the LEF writer and the checks read it from there.

| Key | Value | Meaning |
|---|---|---|
| `height` | 9.24 um | two rows, VSS, VDD, VSS from bottom to top |
| `track_pitch`, `track_offset` | 0.48 um, 0.24 um | Metal2 track `k` is centred at `0.24 + 0.48 k` |
| `pitch_tracks` | 15 | bit pitch, 7.20 um |
| rails | VSS 0 to 0.44, VDD 4.40 to 4.84, VSS 8.80 to 9.24 | Metal1, inside the boundary |
| `nwell` | 3.10 to 6.14 um | NWell band, equal at both sides |
| `nmos_band`, `pmos_band` | 0.58 to 1.08, 3.52 to 4.22 um | diffusion of the lower row, mirrored above |
| `levels` | 1.30 to 3.30 um, 0.40 um apart | Metal1 levels in the lower gap, mirrored above |
| `carry_y` | 2.10 um | `CI` stub at the left edge, carry out at the right edge |
| `clock_y` | `KA` 2.90, `KB` 3.30, `KSB` 5.94, `KSA` 6.34 um | Metal1 feed-throughs |
| `supply_tracks` | `VSS` 0, `VDD` 14 | Metal2 straps with Via1 onto their rails |
| `pin_tracks` | `A` 1, `B` 2, `S` 9 | Metal2 pin tracks |

The plan proposed 7.56 um, the height of two kit rows. The mirror slice needs six Metal1 levels between its NMOS and PMOS diffusion in each row (three input links, the carry or `CON` level and two clocks), which leaves too little height for devices in a 3.12 um row, so the height was raised. Note that the NWell band therefore no longer matches two kit rows.

Only the rails, the NWell band, the carry stubs and the clock tracks reach a side edge. Substrate and NWell taps sit under the rails between x = 0.30 um and 1.90 um, away from every gate.

## Layout

`layout/slice.tcl` holds the procedures that every slice uses: `slice::frame` draws rails, taps, the NWell band, supply straps and clock tracks, `slice::chain` places a transistor chain from `magic::gencell_makecell sg13g2::sg13_lv_nmos` or `sg13_lv_pmos`, and `slice::carry`, `slice::via1`, `slice::polycontact` and `slice::pin` draw the rest. A cell's source `cells/CELL/CELL.tcl` is sourced by `layout/build.tcl`, which flattens the result and writes GDS.

The mirror slice places the carry gate in the lower row and the sum gate in the upper row, each as one NMOS and one PMOS chain with contacted diffusion between every pair of gates. Inputs reach their gates on Metal2 trunks at tracks 1 to 3 and on Metal1 links in the gaps, and only Metal1 and Metal2 are used.

## Sign-off

`signoff/iccarry.toml` configures `signoff` for kind `cells` on kit `ihp-sg13g2`. It includes `signoff/iccarry.limits.toml`, the specification's corners, which is carried unchanged from the project's lock. The corners are:

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| `tt` | `mos_tt` | 1.20 V | 25 C |
| `ss` | `mos_ss` | 1.08 V | 125 C |

The model checks (`logic`, `liberty` and `arcs`) wait for the characteriser and stand in `signoff/pending`.

## Tests

`tclsh tests/run.tcl` runs the unit tests of the template reader and the LEF writer. A test that is known to fail is listed in `tests/misses.txt` with its reason, and is reported but does not fail the run.

The design review of the plan, with the failing case, fix and covering test of each finding, is kept in `doc/design_review.rst`.
