# The Upduo 12-track template (sky130A)

The numbers live in `spec/template.spec`; the rule values in `tech/sky130A.rules` (checked
against the kit by `tests/rules/check_rules.py`). This page says where each number comes from.
Every generator reads both files; no number below is restated in code, except as the expected
values of the check against the library's definition (below).

## What binds each key

Both readers of the template, the generators' (C++, `Template::load`) and the scripts'
(`tables.read_template`, behind `template.load` and every script that reads the template), hold
every key to the rule or definition that binds it, with the rule values read from the rule table,
and refuse a template past any bound with one message naming file and line, the key, its value,
the rule ids or definition and the bound (the same words from both). The last column of the
tables below says, per key, what binds it and the bound; `tap_distance` is under "Tap pitch". A
bound is refused where the layout depends on it for every cell the template allows; what the
engine checks for one cell as it draws it (e.g. the taps' track rows) stays in the engine. Each
bound has a copy just past it that both readers refuse and one just inside that both accept
(`rules.template_reader_*`); the definition's own numbers (4.08, 12, 0.34, 0.17, 0.46, 0.23,
0.48) are held by the check against the definition (below).

## Frame

| key | value | why | bound the readers hold it to |
|---|---|---|---|
| height | 4.08 um | 12 horizontal tracks of 0.34 um | definition: height = tracks x track_pitch_y |
| tracks | 12 | horizontal met1 tracks in a row | definition: a whole number, tracks x track_pitch_y = height |
| site_width | 0.46 um | SITE `upduo_site` 0.46 x 4.08, CLASS CORE, SYMMETRY Y; cells are whole sites | the one-site tap holds its tap, one licon wide, difftap.3 / 2 clear of either edge: site_width >= max(licon.1, difftap.1) + difftap.3 = 0.44 |
| track_pitch_y / offset | 0.34 / 0.17 | met1 horizontal tracks; li1 pin rows at y = 0.17 + 0.34 j | minimum-width li1 (and met1) wires on neighbouring rows: track_pitch_y >= max(li.1 + li.3, m1.1 + m1.2) = 0.34; track_offset_y = track_pitch_y / 2: the rows are symmetric about the middle (the engine mirrors a dual half's rows j -> 11 - j) and keep their pitch across a rail a flipped row shares |
| track_pitch_x / offset | 0.46 / 0.23 | li1 / met2 vertical tracks; li1 pin columns at x = 0.23 + 0.46 k | the layout engine's vertical tracks, one per site, mid-site in either orientation: track_pitch_x = site_width, track_offset_x = site_width / 2 |
| rail_width | 0.48 um | met1 VGND centred on y = 0, VPWR on y = 4.08; a flipped row shares the rail. The rails cover the met1 tracks at 0.17 and 3.91, leaving 10 free met1 tracks | the rail covers a m1.1 wire on the edge track and keeps m1.2 from one on the next: 2 x track_offset_y + m1.1 = 0.48 <= rail_width <= 2 x (track_offset_y + track_pitch_y - m1.2) - m1.1 = 0.60; each edge, rail_width / 2 from the cell edge, on the grid |
| li_rail_width | 0.17 um | li1 rail under each met1 rail (li.1), tied by one mcon per site at x = 0.23 + 0.46 k (ct.1; met1 encloses each mcon by 0.145 / 0.155, m1.4, m1.5) | li.1 wide, enclosing the mcons by ct.4, and li.3 from an li.1 landing on the first free track row (y = 0.51): max(li.1, ct.1 + 2 x ct.4) = 0.17 <= li_rail_width <= 2 x (track_offset_y + track_pitch_y - li.3) - li.1 = 0.51; edges on the grid |
| rail_mcon_pitch | 0.46 um | the rail mcons, one per site at x = 0.23 + 0.46 k | two mcons of a rail keep ct.2: rail_mcon_pitch >= ct.1 + ct.2 = 0.36; and it divides site_width or is a whole multiple of it, so every cell, mirrored or not, puts its mcons on one lattice of the row and abutting cells' mcons keep ct.2 too |

Every cell carries `areaid.standardc` (81/4) and `prBoundary` (235/4) over [0, W] x [0, 4.08].

Signal pins are li1 shapes that hold a 0.17 x 0.17 um landing centred on at least three track
crossings (x = 0.23 + 0.46 k, y = 0.17 + 0.34 j), and an input pin no more than three (its
strip is as short as that asks: `docs/engine.md`); the pin's text sits on one of them. The layout
engine refuses a pin with fewer (`tests/unit/test_engine.cpp`), and the LEF check
(`scripts/lef_views.py check`) proves every LEF pin rect lands on a crossing.

## The definition, and the check against it

The library is defined (developers' guide) as: 4.08 um high, 12 tracks of 0.34, site 0.46, met1
rails 0.48, pins on li1 on the track grid (x = 0.23 + 0.46 k, y = 0.17 + 0.34 j),
`areaid.standardc` (81/4), its own SITE and tracks, `nfet_01v8` (W >= 0.36) and `pfet_01v8` at
L 0.15. `tests/rules/check_template.py` holds these numbers, once, as its expected values and
checks against them `spec/template.spec`, the rule table (`areaid.sc`, `difftap.2`, `poly.1a`),
the logic cells' devices in `views/cdl/upduo.cdl`, the generated cells (boundary, `areaid.sc`,
rails, li1 pin labels), the cell LEF (SIZE, SITE, rails), and the SITE and tracks views below.
Changing one number of the template fails it even when every view is regenerated from the change.

## SITE and tracks (views)

Our SITE and routing tracks ship as committed views, written from `spec/template.spec` alone by
`scripts/lef_views.py write-tech` (`make views`; `check-tech` compares them with a fresh write and
the cell LEF's SITE and SIZE with the SITE):

- `views/lef/upduo.tlef`: a technology LEF holding only `SITE upduo_site CLASS CORE SYMMETRY Y
  SIZE 0.46 BY 4.08`. It has no layers: those are the kit's technology LEF, read at build time
  and never copied. The OpenROAD platform (`flow/platform/upduo/assemble.py`) builds its
  `upduo_tech.tlef` as the kit's `sky130_fd_sc_hd__nom.tlef` with the kit's SITE blocks removed
  and this file's SITE put in.
- `views/lef/upduo.tracks`: tracks in the format of the kit's OpenLane `tracks.info`
  (`<layer> <X|Y> <offset> <pitch>`, X = vertical tracks): li1 at 0.23 / 0.46 (X) and 0.17 / 0.34
  (Y), met1 at 0.17 / 0.34 both ways, met2 at 0.23 / 0.46 both ways. Only li1, met1 and met2 are
  listed, the layers the template defines; met3..met5 keep the kit technology LEF's PITCH/OFFSET.
  The platform's `make_tracks.tcl` reads this file.

## Wells and implants

| key | value | rule it comes from | bound the readers hold it to |
|---|---|---|---|
| nwell_y | 2.04 um | n-well lower edge. The p side spans 2.04..4.08 and the n side 0..2.04: n diffusion stays difftap.9 = 0.34 below the edge (top <= 1.70), p diffusion difftap.8 = 0.18 above it (bottom >= 2.22) | with implant_y: implant_y - difftap.8 + psd.5a = 1.985 <= nwell_y <= implant_y + difftap.9 - nsd.5a = 2.255 (see implant_y). For every nwell_y the readers accept, the tap's n-tap keeps difftap.10 inside the well and its p-tap difftap.11 outside it (their implants start tap_implant_gap >= nsd.2 from implant_y), and the well, 1.5 um tall at least, meets nwell.1 |
| (n-well top) | 4.08 um | the cell edge; in a flipped row the two wells meet and merge over the shared VPWR rail | (height) |
| nwell_ext_x | 0.19 um | the n-well reaches 0.19 past the left and right edges: the tap cell's n-tap, 0.145 um in from its edges, keeps difftap.10 = 0.18 of well even at a row end, and the one-site tap's well is 0.46 + 2 x 0.19 = 0.84 = nwell.1 wide on its own; abutting wells overlap and merge | the lone one-site tap's well meets nwell.1: nwell_ext_x >= (nwell.1 - site_width) / 2 = 0.19; and an n-tap or p diffusion at its edge keep-out (difftap.3 / 2) keeps difftap.10 / difftap.8 of well at a row end: nwell_ext_x >= max(difftap.8, difftap.10) - difftap.3 / 2 = 0.045 |
| implant_y | 2.04 um | logic cells: nsdm over [0, W] x [0, 2.04], psdm over [0, W] x [2.04, 4.08]; they butt at the n-well edge. Diffusions keep nsd.5a / psd.5a = 0.125 inside them | the engine keeps a diffusion only difftap.9 (n) / difftap.8 (p) from the n-well edge, so the implant edge encloses any diffusion it may draw: nwell_y - difftap.9 + nsd.5a = 1.825 <= implant_y <= nwell_y + difftap.8 - psd.5a = 2.095 |
| tap_implant_gap | 0.38 um | the tap cell's own psdm ends at 2.04 - 0.38 = 1.66 and its own nsdm starts at 2.04 + 0.38 = 2.42, so where a tap abuts a logic cell the same-type implants of the two meet corner to corner no closer than psd.2 / nsd.2 = 0.38 | tap_implant_gap >= max(nsd.2, psd.2) = 0.38; and the tap's own psdm (implant_y - tap_implant_gap - rail_implant_band high) and nsdm (height - rail_implant_band - implant_y - tap_implant_gap) each hold its tap, one licon with licon.7 of tap past it, psd.5a / nsd.5a inside: each >= max(psd.1, 2 x psd.5a + licon.1 + 2 x licon.7) = 0.66, so tap_implant_gap <= 0.80 |
| rail_implant_band | 0.58 um | every cell carries, at each rail, the implant the logic cells have there: nsdm over [0, W] x [0, 0.58] at VGND and psdm over [0, W] x [3.50, 4.08] at VPWR (logic cells do so by their halves; the tap by two bands). Where two rows share a rail and a pair of cells sits under its mirror (`tap \| inv` under a flipped `inv \| tap` at the same boundary x, which a placer builds whenever a tap or filler sits beside a logic cell), the four cells meeting at the rail corner then all carry the same implant there and it merges; without the bands the taps' nsdm and the logic cells' psdm each touch corner to corner across the rail (nsd.1 / nsd.2 / psd.1 / psd.2 in sky130A_mr.drc, nsdm.1 / psdm.1 in sky130A.lydrc; Magic reports nothing). A lone one-site tap's band is an implant of its own: 0.58 x 0.46 = 0.267 um2 meets nsd.10a / psd.10a = 0.265 um2 (0.575 would not), and 0.58 >= nsd.1 / psd.1 = 0.38 | rail_implant_band >= max(nsd.1, psd.1) = 0.38 and rail_implant_band x site_width >= max(nsd.10a, psd.10a) = 0.265 um2 (0.58 at site_width 0.46); and the tap's own implants between the bands hold its taps (see tap_implant_gap): rail_implant_band <= 1.00 |

## Edge keep-outs (so any two cells abut, also mirrored)

Each layer stays half its spacing rule from an edge it may meet a neighbour's shape across:
diff/tap 0.135 from left/right (difftap.3 = 0.27); poly 0.105 from every edge (poly.2 = 0.21),
which with the endcap poly.8 = 0.13 bounds diffusion to 0.235 .. 3.845 um; npc 0.135 (npc.2);
li1 other than the rails 0.085 from left/right (li.3) and 0.17 clear of the li1 rails; licon 0.085;
met1 other than the rails 0.07 (m1.2 = 0.14); mcon 0.095 (ct.2 = 0.19). A cell flipped in x meets
its neighbour with the other edge, so each value holds at both edges, never by the accident of
another rule: the layout engine places its own first shapes of each layer that far from the left
edge, refuses a shape a generator names closer to it, and makes the width hold every shape that far
from the right edge ("The layout engine", section "Geometry fixed by the engine"), with a unit test
per layer and edge.

## Taps

`upd_tap_1` is one site: a p-tap under the tap's own psdm and an n-tap under its own nsdm in the
n-well, one licon each (licon.7: 0.125 um of tap past the licon along y, the tap 0.42 um tall to
meet the tap area rule nsd.10b / psd.10b = 0.07011 um2), li1 straps into the rails. Each tap sits
on the track row nearest its rail at which its implant encloses it by psd.5a / nsd.5a past the
rail band: the p-tap on row 3 (y = 1.19; bottom 0.98 >= 0.58 + 0.125), the n-tap on row 8
(y = 2.89; top 3.10 <= 3.50 - 0.125). Logic cells carry no taps; `nwell.4` (every n-well holds a metal-connected n-tap) and the
latch-up rules LU.2 / LU.3 (every n / p diffusion within 15 um of a p / n tap) are met in the row.

## The abutment array (every orientation, across both rails)

`build/gds/array.gds` (src/cells/arrange.cpp, `make_array`) is the arrangement on which Magic
drc(full) and both KLayout decks must report zero, with LVS and the function test as for any top.
The SITE has SYMMETRY Y and the placer flips rows, so a cell meets its neighbours in N, FN (rows
as drawn) and FS, S (flipped rows), and across a shared rail it meets the row above or below.
The array has three rows: row 0 N/FN, row 1 FS/S sharing VPWR with row 0, row 2 N/FN sharing
VGND with row 1. It is a sequence of segments with a tap column between them; a segment is a pair
`a | b` meeting at one boundary x in all three rows: rows 0 and 2 hold `a | b`, row 1 holds
`a | b` or, the pair over its mirror, `b | a`. For every ordered pair of cells (all logic cells
and upd_tap_1, a = b included) there is a segment for each of the 16 x orientations of its four
cells, in the same order and (a != b) swapped; so each pair's boundary lies directly over the
mirrored pair's across VPWR (rows 0/1) and VGND (rows 1/2), and every cell abuts every cell on
both sides in every orientation. Where a row's pair is narrower than the segment, taps fill it
outwards. One more tap stands alone, its n-well nwell.2a clear of the array's: its well meets
nwell.1 and its rail bands nsd.10a / psd.10a by themselves. The unit test
`array_has_every_pair_in_every_orientation_over_its_mirror_across_both_rails` proves the
coverage from the placed instances; damaged copies only this array shows (an npc edge 0.005 um
inside npc.2 / 2 of a cell's left edge; the taps' implants reaching the rails) fail both KLayout
decks (tests/signoff, `signoff.array.damaged.*`). Segments grow as the square of the cell count:
96 with two cells (253 um x 12.24 um, 288 inverters).

## Tap pitch

`tap_distance` = 14 um is OpenROAD's `tapcell -distance` (flow/platform/upduo/tapcell.tcl). From
tapcell's source (src/tap/src/tapcell.cpp), with the tap 0.46 um wide: inner rows get a tap every
P = 0.46 floor(2 x 14 / 0.46) = 27.6 um, R0 rows starting at P/2 = 13.8 um and MX rows at P, so each
well band (an R0 row and the MX row sharing its well) has a tap every 13.8 um; the first and last
rows get the 13.8 um pitch themselves. The worst diffusion-to-tap-contact distance is at a row end:
13.8 + 0.145 (contact offset in the tap) - 0.335 (diffusion offset in upd_inv_1) = 13.61 um,
inside LU.2 / LU.3 = 15 um. Measured with Magic drc(full) on the worst placement: distance 14 and 15
clean, 16 gives LU.2 / LU.3 errors. In the block, upd_tap_1 is also the filler, so every gap adds taps.

The template readers hold `tap_distance` to LU.2 / LU.3 with a bound for every cell the template
allows, not only upd_inv_1: a tap contact anywhere in its site and a diffusion anywhere from the
row end. Along the row a band has a tap every P/2, each on a site, so a diffusion is at most
P/2 (rounded up to a whole site) + site_width from the band's nearest tap, at either row end too.
Across the two rows of a band that tap may sit in the other row: dy = 2 x nwell_y - difftap.9 -
difftap.11 = 3.61 um for an n diffusion and a p-tap (the p-well band, LU.2), and dy = 2 x (height -
nwell_y) - difftap.8 - difftap.10 = 3.72 um for a p diffusion and an n-tap (the n-well band, LU.3),
each only as far from the shared rail as the well rules let it be. The bound is
sqrt((P/2 up to a site + site_width)^2 + dy^2) <= LU.2 (LU.3). At 14 um: P = 27.6 (60 sites),
sqrt(14.26^2 + 3.72^2) = 14.74 um. The readers accept 14.025 (still 60 sites) and refuse 14.03
(P = 28.06, 61 sites: P/2 up to a site is 14.26, so 15.16 / 15.18 um), and a tap_distance below
site_width / 2 (a pitch that holds no tap). The bound is conservative for today's cells (at 14 the
derivation above gives 13.61 um for upd_inv_1 at a row end, and the block gate below measures
13.825 um taking diffusion from the row end; 15 is clean in Magic but refused): it holds whatever
cells sit at the row end.

The block gate measures the pitch on the routed block's placed rows (`make -f flow/block/block.mk
block-taps`, flow/block/check_taps.py; report `build/block/signoff/taps.rpt`): from the block's DEF
and the cells' GDS, the largest Euclidean distance from a diffusion's farthest point to the
nearest tap contact of its well band, against LU.2 / LU.3 of the rule table, measured twice: the
placed cells against every tap (as DRC sees the block), and the well taps alone (the tapcell
step's, FIXED in the DEF) against every run of a row between them as if full of logic diffusion.
The filler taps hide the pitch from DRC, not from the second measure. On the routed block
(OpenROAD 26Q2, OR_SEED 42; the block `make` routes at the commit that adds this paragraph, whose
parent is e9c3564), `python3 flow/block/check_taps.py
build/block/results/upduo/upd_block/base/6_final.def build/gds taps.rpt spec/cells.tsv` gives, for
the placed cells, 3.367 um (LU.2) and 5.902 um (LU.3); for the well taps alone, 13.825 um for both,
in row ROW_1, whose own well tap is at its far end: from the run's start to the contact of the
well tap in the row sharing the band (dx 13.63, dy 2.315). The same block routed with only
tap_distance changed (the readers now refuse both): at 15, 14.733 um; at 16, 15.642 um, past LU.2 /
LU.3 in every row, while Magic drc(full) of that block reports 0, every gap being a filler tap.
