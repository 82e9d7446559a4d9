# Slice template and column budget

Every slice of iccarry is drawn on one template, `layout/template.tcl`, so that slices of any type abut and tile into arrays. This page shows how its height and bit pitch were chosen from the needs of all six slices, and what limits them. You need it when you draw a new slice, or when a slice does not fit.

## How a slice is built

A slice has two rows. The lower row holds the carry gate (and, in the DML and domino slices, the carry inverter). The upper row holds the sum gate and its inverter, mirrored about the VDD rail. Each row has an NMOS band by its VSS rail, a PMOS band by the VDD rail, and a gap between them with three Metal1 levels. The lowest level of the lower gap (L1) lies next to the NMOS band, the middle one (L2) is the carry level, and the top one (L3) carries the clock `K` in clocked slices. The upper gap mirrors these, with `KS` on its L3.

Devices come from Magic's generator as chains at the contacted poly pitch of 0.51 um. A chain of n gates has n + 1 contact columns, all contacted. The layout follows five rules:

1. The NMOS and PMOS of one input in one row share a gate column and one poly line across the gap. A column may hold a PMOS gate only (a precharge device) or an NMOS gate only (a discharge device).
2. A column that carries the same input in both rows has one poly line from the lower NMOS, under the VDD rail, to the upper NMOS. That input then needs a single poly contact and at most one Metal1 link for both rows.
3. A node that appears at two contact columns with another contact between them is joined by a Metal2 jumper across the middle of its diffusion. No Metal2 vertical crosses that band in the jumper's x range.
4. The NMOS and PMOS drains of one node meet on a Metal2 vertical in the gap. A Metal1 vertical there would block every level.
5. An input whose gates sit in two columns is linked on one Metal1 level of one gap, and links on one level do not overlap in x.

Metal2 pins sit on track centres (`A` on track 3, `B` on track 7, `S` on track 1), and the full-height supply straps take tracks 0 and 13.

## Height

The height is the sum of the items below for the lower row, doubled. Each item is set by a rule of the kit or by the width floor of the kit's `_1` cells.

| Item | Height | Set by |
|---|---|---|
| VSS rail | 0.44 um | `rail_width`, as the kit's rails |
| rail to NMOS diffusion | 0.14 um | Metal1 space of 0.18 um from the rail to the drain strips, which start 0.07 um inside the diffusion (0.11 um at least) |
| NMOS band | 0.74 um | width floor (the kit's `sg13g2_inv_1` NMOS) |
| diffusion to L1 | 0.22 um | poly contact 0.14 um from diffusion (Cnt on GatPoly to Activ) |
| L1 to L3 | 2 x 0.42 um | 0.22 um lines at the kit's Metal1 pitch of 0.42 um |
| L3 to PMOS diffusion | 0.22 um | as diffusion to L1 |
| PMOS band | 1.12 um | width floor (the kit's `sg13g2_inv_1` PMOS) |
| PMOS diffusion to VDD rail | 0.14 um | as rail to NMOS diffusion; the NWell tap sits beside the chains, 0.21 um from their diffusion in x |
| half VDD rail | 0.22 um | `rail_width` |
| row | 4.08 um | |

With L levels a row is 3.24 um + 0.42 (L - 1) um, and the height is rounded up to whole Metal2 tracks of 0.48 um. Three levels give 8.16 um, exactly 17 tracks, with 0.03 um to spare at each rail.

## Width

The widest rows are the carry rows of `icc_fa_mirror` and `icc_fa_dmla`, whose carry devices are drawn as two fingers, and the sum rows of the DML and domino slices. Each has ten gate columns, that is eleven contact columns, which span 5.40 um of diffusion (10 x 0.51 um + 0.30 um). The first contact column carries a Metal2 vertical (`CON` in the mirror, the sum output in the DML slices), so it must keep 0.21 um of Metal2 space from the VSS strap on track 0, and it sits at x = 0.655 um. The last contact column then lies at x = 5.755 um and its diffusion ends at 5.905 um. The taps sit beside the end of the chains, 0.245 um of diffusion space from it (Act.b asks 0.21 um, and pSD.d the same for the substrate tap's pSD). The substrate tap's diffusion keeps 0.19 um (`tap_edge`) from the top or bottom edge, so that the pSD of two arrays stacked with their VSS rails together stays 0.31 um apart (pSD.b), and grows to 0.52 um tall beside the chains to reach a pSD area of 0.25 um² (pSD.k). The NWell tap needs 0.24 um of NWell around it (NW.e). So the taps take x = 6.15 um to 6.53 um, the VDD strap takes track 13 (x = 6.48 um), and the bit pitch is 14 tracks (6.72 um).

The template had 13 tracks (6.24 um) until the carry stacks took the sizing step's widths. Nine gate columns fit there with their taps, and ten fitted only in the DML Type A sum row, whose last column held a 0.30 um PMOS raised away from the NWell tap. The section Stack widths below weighs that change.

## Choice of template

The table gives the largest slice's area for the templates that were weighed. The level count comes from the column budget below, and the width from the section above.

| Levels per gap | Height | Bit pitch | Area | Outcome |
|---|---|---|---|---|
| 6 | 9.24 um | 15 tracks | 66.5 um² | the first mirror slice, with Metal2 trunks beside the chains and one Metal1 link per input and row |
| 5 | 9.76 um | 17 tracks | 79.6 um² | the plan's estimate for a DML slice drawn the same way |
| 4 | 9.12 um | 13 tracks | 56.9 um² | fits, but none of the slices whose fit is shown needs the fourth level |
| 3 | 8.16 um | 12 tracks | 47.0 um² | ten contact columns, both straps and the taps do not fit in 5.76 um |
| 5 | 10.08 um | 13 tracks | 62.9 um² | what the domino needs in the search's plans, not adopted while its fit is open |
| 3 | 8.16 um | 13 tracks | 50.9 um² | chosen first; holds the slices at the width floor, but not two fingers of each carry device (section Stack widths) |
| 3 | 8.16 um | 14 tracks | 54.8 um² | chosen; ten full gate columns clear the taps in both rows |
| 2 | 7.68 um | 13 tracks | 47.9 um² | the DML carry gap needs the clock, the carry level and the `A` link on three levels |

The chosen template is limited in width by the ten gate columns of the mirror's fingered carry row and of the DML and domino sum rows with their taps, and in height by the three levels that the DML carry gap needs. Its device bands hold only the width floor, so a carry device takes the sizing step's stack ratio as two fingers in the band, not as one taller device.

## Stack widths

`sizing/widths.tcl` asks each device of a 2-stack to be 1.87 times the width of a single NMOS and 2.15 times that of a single PMOS at 1.2 V, drawn as fingers near the reference width, because the current per micron of `sg13_lv_nmos` follows the finger width and the ratios hold for such fingers (`sizing/results.md`, section Using the widths). Every device of the mirror's carry gate lies in a 2-stack, and so does every device of the DML carry evaluation network. Two fingers of 0.69 um give 1.86 times the 0.74 um NMOS floor, the ratio rounded to 10 nm a finger. Two fingers of 1.12 um give 2.0 times the PMOS floor, the most that the PMOS band holds.

The mirror's carry gate has five devices in each network, so two fingers each need ten gate columns in one row. On the 13-track template they did not fit: started at x = 0.655 um, ten columns end their diffusion at 5.905 um, across the taps at 5.67 um to 6.05 um. The table weighs the smallest changes, each for all six slices, since every slice shares the template.

| Change | Slice area | What the carry devices get | Outcome |
|---|---|---|---|
| none (13 tracks, 8.16 um) | 50.9 um² | one finger at the floor; nine gate columns at most beside the taps | the carry stays at 1.0 times the floor (155.5 ps per bit at `tt` in the mirror ripple, in `make test` of 2026-12-23 before this change) |
| one track of height (8.64 um, 13 tracks) | 53.9 um² | 0.24 um per row to share between its NMOS and PMOS bands, one finger: at most 0.98 um NMOS, 1.32 times the floor | short of 1.87 |
| two tracks of height (9.12 um, 13 tracks) | 56.9 um² | at most 1.22 um NMOS in one finger, 1.65 times the floor | short of 1.87, and larger than one track of pitch |
| one track of pitch (8.16 um, 14 tracks) | 54.8 um² | ten gate columns clear of the taps: two fingers of 0.69 um NMOS (1.86 times) and 1.12 um PMOS (2.0 times) | chosen |

The step costs 7.7% of area on every slice (and 438.7 um² in place of 407.4 um² for an 8-bit array). The README gives what it buys in the mirror and DML Type A ripples, measured before and after on the same vectors. In `icc_fa_dmla` the devices on CI and on the A-or-B pair take two fingers each, and the A-B stack keeps one finger, because the carry row has ten gate columns and the carry inverter and the KA precharge device need two of them. The chain is drawn at 0.74 um, 2.0 times the floor for the doubled devices, so that the A-B stack keeps the 0.74 um floor of an evaluation network. In `icc_fa_dmlb` the pull-up devices on CI and on the A-or-B pair take two fingers of 1.12 um each, 2.0 times the PMOS floor, and the A-B stack again keeps one finger, because the PMOS chain and the carry inverter fill nine columns and KB takes the tenth.

## Column budget

Columns are numbered from the left: gate column gk lies between contact columns ck and ck+1, and ck lies at x = 0.655 + 0.51 k um in every drawn slice. "Through" marks gate columns whose poly runs through both rows.

### `icc_fa_mirror` (drawn)

| Row | Gate columns | Contacts | Jumpers | Metal1 levels | Metal2 |
|---|---|---|---|---|---|
| carry | g0 A, g1 B, g2 B, g3 A, g4 CI, g5 A, g6 B, g7 A, g8 B, g9 CI | NMOS CON n1 VSS n1 CON n2 VSS n2 VSS n2 CON (c0 to c10, fingers of 0.69 um); PMOS the same with p1, p2, VDD (1.12 um) | n1 and p1, c1 to c3; n2 and p2, c5 to c9, with a third via at c7 | L1 `A` link g0 to g7 and pin; L2 `CI` stub from the edge to g9, with contacts at g4 and g9, `CON` stub from c10 to the edge; L3 `B` link g1 to g8 and pin | `CON` rises at c0 and c4 to a line across the top of the PMOS band; the c10 vertical, moved 0.20 um right clear of the `CI` contact at g9, joins that line and rises to the sum gap |
| sum | g3 A, g4 CI, g5 B, g6 CON, g7 A, g8 B, g9 CI | NMOS VSS m1 m2 SN m3 VSS m3 VSS (c3 to c10, 0.74 um); PMOS the same with q1, q2, q3, VDD (1.12 um) | m3 and q3, c7 to c9 | L1 `SN` to the pin on track 1; L2 `B` link g5 to g8; L3 `CON` link from the c10 vertical to g6 | `SN` drains at c6; `SN` pin on track 1 |

Through columns: g3, g4, g7, g8 and g9. The carry row is one chain of ten gates, an Euler path through the carry network with every device doubled, and the PMOS chain repeats it. The sum gate keeps the drive of the kit's `_1` cells. Each finger pair is named with the letters a and b in `cells/icc_fa_mirror/icc_fa_mirror.cdl`.

### Levels beyond the template

The drafted plans use two more kinds of level where the gap's three run out. Both cost no height.

| Level | Lower-row y | Where it exists |
|---|---|---|
| B1 | 2.80 um | inside the PMOS band, beside 0.30 um PMOS devices drawn against the rail edge of the band |
| N1 | 1.10 um | inside the NMOS band, beside 0.30 um NMOS devices drawn against the rail edge of the band |

They are blocked over the inverters (full-width devices) and one spacing beyond them. Where N1 passes over a 0.30 um contact that carries a Via1 (a jumper), the window between the rail and N1 is too narrow for the via's landing at 1.10 um, so N1 moves to 1.14 um with a Metal1 pad of 0.40 um by 0.23 um at such a contact, which still keeps 0.18 um to L1. B2 has the same narrow window under the VDD rail (shown by arithmetic only). B1 keeps 0.18 um from the contact Metal1 of a 0.30 um PMOS and 0.20 um from L3, and a poly contact on B1 keeps 0.14 um from the diffusion. A second band level (B2 at 3.20 um) also fits beside 0.30 um devices. The domino rows name two extra gap levels, X1 and X2, that would each move the PMOS band and everything above it by 0.42 um.

Note that a chain cannot change width at a shared contact. A 0.30 um PMOS chain abutting a 1.12 um PMOS at one shared contact fails Gat.d by 0.03 um, because the wide diffusion comes within 0.04 um of the narrow chain's last gate. Every DML row therefore has a diffusion break between its 0.30 um network and its inverter, and in the sum rows that break is a tenth gate column.

### `icc_fa_dmla` (drawn)

| Row | Gate columns | Contacts | Breaks | Jumpers | Metal1 levels | Metal2 verticals | Fits |
|---|---|---|---|---|---|---|---|
| carry | g0 CI/-, g1 B/-, g2 A/KA (two poly lines), g3 A, g4 B, g5 CI, g6 B, g7 A, g8 none, g9 CON (inverter) | N: c0 CON, c1 n2, c2 VSS, c3 n2, c4 VSS, c5 n2, c6 CON, c7 n1, c8 VSS, c9 VSS, c10 CO (0.74 um). P: c2 CON, c3 VDD, c4 p1, c5 CON, c6 p2, c7 VDD, c8 p2 (0.30 um), c9 VDD, c10 CO (1.12 um) | g8 in both bands (width step) | n2 c1-c5 with a third via at c3 (N), p2 c6-c8 (P) | L1: A track 3-g7 with the `A` pin, CON via-g9. L2: CI edge-g5, CO c10-edge. L3: KA (contact at g2). B1: B g1-g6 with the `B` pin | CON rises at c0 to a Metal2 line over the narrow chain (c0-c5), drops at c5 to a Metal2 line at L1's height that takes c6 and ends on the via to g9; CO join c10 | Yes: 10 columns. Needs B1 |
| sum | g0 SN (inverter), g1 none, g2 -/KSA, g3 A, g4 B, g5 CI, g6 B, g7 A, g8 CI, g9 CON | N: c0 S, c1 VSS (0.74 um), c3 SN, c4 m1, c5 m2, c6 VSS, c7 m3, c8 VSS, c9 m3, c10 SN. P: c0 S, c1 VDD (1.12 um), c2 VDD, c3 SN, c4 q1, c5 q2, c6 VDD, c7 q3, c8 VDD, c9 q3, c10 SN (0.30 um) | g1 in both bands, NMOS starts at c3 | m3 c7-c9 (N), q3 c7-c9 (P) | L1: SN g0-c10. L2: CI g5-g8. L3: KSA (contact at g2) | S join c0 (the `S` pin), SN joins c3 and c10 | Yes: 10 columns |

Through-poly joins g3 (A), g4 (B), g5 (CI), g6 (B), g7 (A) and g9 (CON), so every input reaches the sum row on poly and only the second CI gate of the sum row takes a link. The carry inverter's gate and the sum gate's CON input share the poly line of g9. In g2 the lower A finger ends at its contact on L1, and the KA precharge device has its own poly line from L3 up; an A contact is the only one low enough to leave the 0.18 um poly space to the KA contact. SN cannot use a jumper because its contacts straddle m3 and q3, so its two joins land on one L1 segment that also feeds the sum inverter gate.

The plan comes from a scratch search (Python, not in the repository) over Euler paths of the fingered carry network, with the KA device over a break or over an A finger, the inverter at an end of the row, and the sum row fixed to the form above. Of 1,888 arrangements, 24 had neither n2 nor p2 spanning a contact of CON, which a CON vertical would have to cross. The one drawn also joins the most inputs on poly. Its Metal2 was then routed by hand against the pins: the `B` pin on track 7 lies 0.115 um from c6, so CON cannot rise there, and drops at c5 instead, 0.06 um left of the column to keep M2.b from B's via. The slice passes the kit's DRC and LVS in `signoff`.

Three details carry over from the 13-track drawing:

- The `S` vertical stays on track 1, 0.065 um to the right of the centre of c0.
- Every 0.30 um contact that is not tied carries a Metal1 pad of 0.26 um by 0.38 um, grown away from the rail, because a contact's own Metal1 (0.26 um by 0.16 um) is below the Metal1 area rule (M1.d).
- The jumper vias on the 0.30 um PMOS of each row sit 0.04 um from the middle of its diffusion, away from the rail, so that their Metal1 keeps 0.18 um from the VDD rail.

On 13 tracks the sum row's 0.30 um PMOS chain was raised 0.18 um above the rail edge of its band to clear the NWell tap. On 14 tracks c10 clears the taps, so both narrow chains lie against the rail edge of their bands and are tied with `slice::tie`.

### `icc_fa_dmlb` (drawn)

| Row | Gate columns | Contacts | Breaks | Jumpers | Metal1 levels | Metal2 verticals | Fits |
|---|---|---|---|---|---|---|---|
| carry | g0 KB/-, g1 -/CI, g2 A, g3 B, g4 CI, g5 A, g6 B, g7 -/A, g8 -/B, g9 CON (inverter) | N: c0 VSS, c1 CON, c2 n2, c3 VSS, c4 n2, c5 CON, c6 n1, c7 VSS (0.30 um), c9 VSS, c10 CO (0.74 um). P: c1 CON, c2 p2, c3 VDD, c4 p2, c5 CON, c6 p1, c7 VDD, c8 p2, c9 VDD, c10 CO (1.12 um, one chain with the inverter) | NMOS at g1 (KB stands apart) and at g7 and g8 (width step) | n2 c2-c4 (N), p2 c2-c8 with a third via at c4 (P, rail side) | L1: A track 3-g7 with the `A` pin, CON via-g9. L2: CI edge-g4, B g6-g8, CO c10-edge. L3: KB (contact at g0) | CON rises at c1 and c5 to a Metal2 line along the gap side of the PMOS band, which drops at x = 5.25 um onto L1 beside g9; CO join c10 | Yes: 10 columns, three levels |
| sum | g0 SN (inverter), g1 none, g2 KSB/-, g3 B, g4 CI, g5 A, g6 B, g7 A, g8 CI, g9 CON | N: c0 S, c1 VSS (0.74 um), c2 VSS, c3 SN, c4 m1, c5 m2, c6 VSS, c7 m3, c8 VSS, c9 m3, c10 SN (0.30 um). P: c0 S, c1 VDD, c3 SN, c4 q1, c5 q2, c6 VDD, c7 q3, c8 VDD, c9 q3, c10 SN (1.12 um) | g1 in both bands, PMOS starts at c3 | m3 c7-c9 (N), q3 c7-c9 (P, rail side) | L1: SN g0-drop, B g3-g6 with the `B` pin. L2: CI g4-g8. L3: KSB (contact at g2) | S join c0 (the `S` pin); SN rises at c3 and c10 to a Metal2 line along the gap side of the PMOS band, which drops at x = 1.20 um onto L1 beside g0 | Yes: 10 columns, three levels |

Through-poly joins g3 (B), g4 (CI), g5 (A), g6 (B), g7 (A) and g9 (CON). A is linked in the carry gap alone. B is linked in both gaps, its carry fingers in g6 and g8 on L2 below and its sum gates in g3 and g6 on L1 above, where the `B` pin sits. CI enters on L2 to g1 and g4, and its sum gates in g4 and g8 are linked on L2 of the sum gap. Neither row needs a band level.

With two fingers the carry pull-up has eight gates, and the carry inverter's PMOS shares the chain's last VDD contact at c9, so the PMOS chain fills nine of the ten columns. KB is an NMOS whose poly must reach L3 at the top of the gap, so it cannot share a column with a PMOS finger as KA does in `icc_fa_dmla`. It takes the tenth column, g0, with no PMOS above it. The width step between the 0.30 um NMOS network and the 0.74 um inverter NMOS falls under the PMOS-only fingers in g7 and g8, so it costs no column. No column is left for a second finger of the A-B stack, which therefore stays at one finger of 1.12 um. The sum row is that of `icc_fa_dmla` with the widths of its bands exchanged and KSB in place of KSA.

The arrangement was found by a scratch search in Python (kept in `build/`, not in the repository). It placed Euler paths of the four networks into ten columns under rules 1 to 5, with the carry inverter in g9, the sum inverter in g0 and no PMOS over KB, and then assigned each input's links to either gap on a simplified model of the levels, jumpers and Metal2 verticals. Of 7,930 distinct row pairs that it routed, 3,256 needed no band level. The one drawn has the NMOS and PMOS contacts of CON in the same columns (c1 and c5), and those of SN too (c3 and c10), so each node needs only two verticals.

The plan needs one thing the other slices do not. CON and SN are joined by Metal2 lines along the gap side of the full PMOS bands, 0.40 um from the p2 and q3 jumpers on the rail side, which keeps L1 free for the links. No other Metal2 can then cross the carry PMOS band between c1 and x = 5.35 um, or the sum PMOS band between x = 1.10 um and c10. The contacts of KB and KSB lie at the least distances from the PMOS diffusion that starts in the next column (0.14 um for Cnt.e, 0.07 um of poly for Gat.d). The slice passes the kit's DRC and LVS in `signoff`, and its extracted netlist gives the right S and CO in all eight input states at `tt` with KB and KSB low (an ngspice deck in `build/`, outside the repository).

### `icc_fa_domino` (drafted)

| Row | Gate columns | Contacts | Breaks | Jumpers | Metal1 levels | Metal2 verticals | Fits |
|---|---|---|---|---|---|---|---|
| carry | g0 KA (foot and precharge), g1 B/-, g2 A/-, g3 CI/-, g4 A/-, g5 B/-, g6 none, g7 CON (inverter) | N: c0 VSS, c1 fc, c2 n1, c3 CON, c4 n2, c5 fc, c6 n2, c7 CO, c8 VSS. P: c0 CON, c1 VDD (0.74 um), c7 CO, c8 VDD (1.12 um) | NMOS at g6, PMOS over g1 to g6 (empty) | none: fc (c1, c5) and n2 (c4, c6) interleave | L1: CON c0-g7. L2: CI edge-g3, CO c7-edge. L3: KA (contact at g0). X1: n2 c4-c6. X2: B g1-g5 | CON drops c0 (P) and c3 (N) to L1, CO join c7, n2 drops c4 and c6, fc risers at c1 and c5 joined by a Metal2 run over the empty PMOS band | 8 columns. Needs X1 and X2, two levels beyond the template |
| sum | g0 SN (inverter), g1 KSA/-, g2 A/-, g3 CI/-, g4 A/-, g5 B/-, g6 CI/-, g7 CON/-, g8 B/-, g9 -/KSA | N: c0 S, c1 VSS, c2 fs, c3 m3, c4 fs, c5 m2, c6 m1, c7 SN, c8 m3, c9 fs. P: c0 S, c1 VDD (1.12 um), c9 SN, c10 VDD (0.74 um) | PMOS over g1 to g8 (empty), NMOS ends at c9 | none: fs (c2, c4, c9) and m3 (c3, c8) interleave | L1: fs c2-c9. L2: m3 c3-c8. L3: KSA (contacts at g1 and g9). X1: SN g0-c9. X2: A track 3-g4 with the `A` pin, B g5-g8 with the `B` pin. B1: CI g3-g6 | S join c0 (the `S` pin), SN drops c7 (N) and c9 (P) to X1, fs drops c2, c4, c9, m3 drops c3, c8 | 10 columns, one over. Needs X1, X2 and B1 |

The domino sum network is the hard case. Its foot node fs and its node m3 alternate along the diffusion, so neither can take a jumper, and no ten-column Euler path puts SN on both bands at one contact column (none of 4,752 sum rows does), so SN needs two drops as well. At c9 the fs drop from the NMOS and the SN drop from the precharge PMOS share one x, and with levels 0.42 um apart they only clear M2.b when one of them lands two levels away from the other. The search routed none of 63,808 row pairs with the template levels, B1, B2 and a Metal2 run over the empty PMOS band. With one extra gap level it routed none of the first 16,064 of those pairs (the run was stopped there) and none of 240 pairs taken from the 40 best through-poly matches. With two extra levels it routed 80 of 90 pairs. The smallest fix found is two more gap levels in each row, 0.84 um per row and 9.84 um in all, together with the tenth column. A precharge drawn at 1.12 um saves the tenth column, but by reasoning (not searched) not the levels: the foot and the precharge then share g1, so fs and SN meet at c2 in the same way.

### `icc_maj_dmla` (drafted)

| Row | Gate columns | Contacts | Breaks | Jumpers | Metal1 levels | Metal2 verticals | Fits |
|---|---|---|---|---|---|---|---|
| carry | g1 A, g2 B, g3 CI, g4 -/KA, g5 A, g6 B, g7 none, g8 CON (inverter) | N: c1 n2, c2 VSS, c3 n2, c4 CON, c5 VSS, c6 n1, c7 CON, c8 VSS, c9 CO. P: c1 p2, c2 VDD, c3 p2, c4 CON, c5 VDD, c6 p1, c7 CON (0.30 um), c8 VDD, c9 CO (1.12 um) | NMOS at g4 and g7, PMOS at g7 (width step) | n2 c1-c3 (N), p2 c1-c3 (P), CON c4-c7 (N and P) | L1: A g1-g5 with the `A` pin, CON c7-g8. L2: CI edge-g3, CO c9-edge. L3: KA (contact at g4). B1: B g2-g6 with the `B` pin | CON join c7, CO join c9 | 8 columns. Needs B1 |
| sum | empty | | | | | | |

This carry row is the one that `icc_fa_dmla` had on 13 tracks, with every device at one finger. The fingered carry row of the drawn `icc_fa_dmla` above has ten columns and would serve as well, since the upper row is empty. Without a band level none of 16,668 carry rows routed in the carry gap alone. The smallest fix is B1, at no height cost. The empty upper row would also serve, as it does for icc_maj_dmlb.

### `icc_maj_dmlb` (drafted)

| Row | Gate columns | Contacts | Breaks | Jumpers | Metal1 levels | Metal2 verticals | Fits |
|---|---|---|---|---|---|---|---|
| carry | g1 A, g2 B, g3 CI, g4 KB/-, g5 A, g6 B, g7 none, g8 CON (inverter) | N: c1 n2, c2 VSS, c3 n2, c4 CON, c5 VSS, c6 n1, c7 CON (0.30 um), c8 VSS, c9 CO (0.74 um). P: c1 p2, c2 VDD, c3 p2, c4 CON, c5 VDD, c6 p1, c7 CON, c8 VDD, c9 CO (1.12 um) | NMOS at g7 (width step), PMOS at g4 and g7 | n2 c1-c3 (N), p2 c1-c3 (P), CON c4-c7 (N and P) | L1: CON c7-g8. L2: CI edge-g3, CO c9-edge. L3: KB (contact at g4) | CON join c7, CO join c9 | 8 columns. Needs the upper gap |
| sum | no devices. The poly of g1, g2, g5 and g6 runs on across the VDD rail into the upper gap | | | | L1: A g1-g5 with the `A` pin. L2: B g2-g6 with the `B` pin | | Yes |

The carry gap alone does not hold the A and B links. None of 16,668 carry rows routed there without a band level, and none of 19,872 with N1 under an earlier, stricter jumper rule. Running the input poly on into the empty upper row gives two more levels with no area cost, so the slice fits the template as it stands. CI does not run on, to keep its gate load small.

### What the drafts mean for the template

The drafts were placed and routed on paper by a search over Euler paths and level assignments under the rules above, and each plan was compared device by device with its netlist. The search and its counts of row pairs in the sections above come from one scratch run of Python scripts that are not in the repository, so you cannot rerun them from here. The plan of `icc_fa_dmlb` above comes from a later search of its own and has been drawn. No layout of the other drafts has been drawn, so none of them has been through the kit's DRC or LVS. The search was bounded, so a plan with fewer resources may exist outside it.

| Slice | Gate columns | Levels per gap | Fits the template |
|---|---|---|---|
| `icc_fa_mirror` | 10 in the carry row | 3 | yes, drawn |
| `icc_fa_dmla` | 10 in both rows | 3 and B1 | yes, drawn |
| `icc_fa_dmlb` | 10 in both rows | 3 | yes, drawn |
| `icc_maj_dmla` | 8 | 3 and B1 | yes |
| `icc_maj_dmlb` | 8 | 3, with the A and B links in the empty upper gap | yes |
| `icc_fa_domino` | 10 in the sum row (9 with a 1.12 um precharge) | 5 in the search's plans | not shown |

Ten gate columns fit between the straps of the 14-track template with no measure of their own. Started at x = 0.655 um, a row's diffusion ends at 5.905 um, 0.245 um from the taps at 6.15 um, whether the device at c10 is NMOS or PMOS, 0.30 um or full width. The drawn slices show both kinds: the mirror's carry row runs NMOS of 0.69 um and PMOS of 1.12 um to c10, the DML Type A sum row runs NMOS of 0.74 um and PMOS of 0.30 um there, and the DML Type B sum row runs NMOS of 0.30 um and PMOS of 1.12 um, and all pass the kit's DRC. The pSD around c10 ends 0.635 um from the right edge, so a flipped neighbour keeps pSD.b.

The domino sum row is the hard case. Its foot node `fs` and the node `m3` alternate along the NMOS diffusion, so the search, which allows one jumper across each band, found no plan on three levels and routed 80 of 90 row pairs only with two extra levels (9.84 um of height, 21 tracks or 10.08 um, 62.9 um² at 13 tracks). Two things the search did not use may avoid that: two Metal2 jumpers across the NMOS band at different heights (0.61 um of the 0.74 um band), and poly contacts and links inside the domino's PMOS band, which is empty over eight of its ten columns. Whether they suffice is settled when the domino slice is drawn. Until then the template is chosen for the five slices whose fit is shown, and the domino stands as an open row in `signoff/pending`.
