# The Upduo 12-track template (sky130A)

The numbers live in `spec/template.spec`; the rule values in `tech/sky130A.rules` (checked
against the kit by `tests/rules/check_rules.py`). This page says where each number comes from.
Every generator reads both files; no number below is restated in code, except as the expected
values of the check against the library's definition (below).

## Frame

| key | value | why |
|---|---|---|
| height | 4.08 um | 12 horizontal tracks of 0.34 um |
| site_width | 0.46 um | SITE `upduo_site` 0.46 x 4.08, CLASS CORE, SYMMETRY Y; cells are whole sites |
| track_pitch_y / offset | 0.34 / 0.17 | met1 horizontal tracks; li1 pin rows at y = 0.17 + 0.34 j |
| track_pitch_x / offset | 0.46 / 0.23 | li1 / met2 vertical tracks; li1 pin columns at x = 0.23 + 0.46 k |
| rail_width | 0.48 um | met1 VGND centred on y = 0, VPWR on y = 4.08; a flipped row shares the rail. The rails cover the met1 tracks at 0.17 and 3.91, leaving 10 free met1 tracks |
| li_rail_width | 0.17 um | li1 rail under each met1 rail (li.1), tied by one mcon per site at x = 0.23 + 0.46 k (ct.1; met1 encloses each mcon by 0.145 / 0.155, m1.4, m1.5) |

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

| key | value | rule it comes from |
|---|---|---|
| nwell_y | 2.04 um | n-well lower edge. The p side spans 2.04..4.08 and the n side 0..2.04: n diffusion stays difftap.9 = 0.34 below the edge (top <= 1.70), p diffusion difftap.8 = 0.18 above it (bottom >= 2.22) |
| (n-well top) | 4.08 um | the cell edge; in a flipped row the two wells meet and merge over the shared VPWR rail |
| nwell_ext_x | 0.19 um | the n-well reaches 0.19 past the left and right edges: the tap cell's n-tap, 0.145 um in from its edges, keeps difftap.10 = 0.18 of well even at a row end, and the one-site tap's well is 0.46 + 2 x 0.19 = 0.84 = nwell.1 wide on its own; abutting wells overlap and merge |
| implant_y | 2.04 um | logic cells: nsdm over [0, W] x [0, 2.04], psdm over [0, W] x [2.04, 4.08]; they butt at the n-well edge. Diffusions keep nsd.5a / psd.5a = 0.125 inside them |
| tap_implant_gap | 0.38 um | the tap cell's own psdm ends at 2.04 - 0.38 = 1.66 and its own nsdm starts at 2.04 + 0.38 = 2.42, so where a tap abuts a logic cell the same-type implants of the two meet corner to corner no closer than psd.2 / nsd.2 = 0.38 |
| rail_implant_band | 0.58 um | every cell carries, at each rail, the implant the logic cells have there: nsdm over [0, W] x [0, 0.58] at VGND and psdm over [0, W] x [3.50, 4.08] at VPWR (logic cells do so by their halves; the tap by two bands). Where two rows share a rail and a pair of cells sits under its mirror (`tap \| inv` under a flipped `inv \| tap` at the same boundary x, which a placer builds whenever a tap or filler sits beside a logic cell), the four cells meeting at the rail corner then all carry the same implant there and it merges; without the bands the taps' nsdm and the logic cells' psdm each touch corner to corner across the rail (nsd.1 / nsd.2 / psd.1 / psd.2 in sky130A_mr.drc, nsdm.1 / psdm.1 in sky130A.lydrc; Magic reports nothing). A lone one-site tap's band is an implant of its own: 0.58 x 0.46 = 0.267 um2 meets nsd.10a / psd.10a = 0.265 um2 (0.575 would not), and 0.58 >= nsd.1 / psd.1 = 0.38. The template reader refuses a band that breaks either, or that leaves the tap's own implants (between the bands, tap_implant_gap from implant_y) narrower than nsd.1 / psd.1 |

## Edge keep-outs (so any two cells abut, also mirrored)

Each layer stays half its spacing rule from an edge it may meet a neighbour's shape across:
diff/tap 0.135 from left/right (difftap.3 = 0.27); poly 0.105 from every edge (poly.2 = 0.21),
which with the endcap poly.8 = 0.13 bounds diffusion to 0.235 .. 3.845 um; npc 0.135 (npc.2);
li1 other than the rails 0.085 from left/right (li.3) and 0.17 clear of the li1 rails; licon 0.085.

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
