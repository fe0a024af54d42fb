# The layout engine (src/engine)

Every generator (`src/cells/upd_*.cpp`) draws its cell through the engine and computes no
coordinate itself: it names devices of its hand-written schematic, grid positions (half sites,
horizontal tracks) and device terminals; the engine turns them into shapes with the rule table
and the template, and refuses a cell that breaks its contracts (each has a unit test in
`tests/unit/test_engine.cpp`, named for the case).

| type | file | what |
|---|---|---|
| `Schematic` | `schematic.hpp` | `.SUBCKT <cell>` of `views/cdl/upduo.cdl` (`upduo-gen --cdl` for another file): devices, nets, W, L, model. The one source of sizes: the engine never writes the schematic, LVS compares against it. Stops with file:line and the device on an unknown model, a W below difftap.2 (gate width inside areaid.standardc), W or L off the grid, L below poly.1a, a port no device uses, a net only one terminal uses. |
| `DeviceRows` | `rows.hpp` | an n row and a p row of gate columns in the generator's order (an Euler order by hand). Gates sit on the vertical tracks (x = 0.23 + 0.46 k), diffusion contact columns on the site edges between them. Neighbours share diffusion when their facing terminals are one net, else the diffusions break by difftap.3 and both rows move apart together; `Join::Share` between different nets stops naming both. Any L from 0.15 (a long gate takes the sites its licon.11 clearance needs), fingers, different W in a row (a wider neighbour sharing diffusion keeps poly.7 past its own gate and poly.4 from the other, so it sits two tracks away). |
| `Router` | `router.hpp` | nets on li1 and met1 along the tracks (paths through grid points, mcon with its li1 landing and met1 pad), and the checks every shape passes before it reaches the cell: spacing between nets and between unconnected pieces of a net (li.3, m1.2, poly.2, Euclidean), notches inside a net, cut spacing (licon.2, ct.2), one connected piece per net (cuts join layers), area (li.6, m1.6), edge keep-outs, and pins. Errors name the nets and the nearest track. |
| `Half` | `half.hpp` | the generator's view of one rail. A dual-rail generator writes its true half once; `CellLayout::place_dual` places the false half as the mirror (columns reversed, each device replaced by the schematic device whose gate and terminals are the true device's through the rail map `_T <-> _F`, `_t <-> _f`, and for a dual half n <-> p with `VGND <-> VPWR`), checks that it is the mirror image, and the same drawing code draws it through the false `Half` (steps along x reversed, rows j -> 11 - j for a dual half, names mapped). The two rails' wiring is alike by construction. |
| `CellLayout` | `layout.hpp` | the front: place, draw, `well_taps` (the tap cell), `finish` (width in whole sites -- or the mirror's --, frame, rails into the checks, pins in the schematic's port order, body labels). |

## Geometry fixed by the engine

- **Gate band.** n diffusions hang down from `n_edge`, p diffusions stand up from `p_edge`; between
  them each gate column has one pad (poly licon, npc, li1 widened by li.5 along x) on the low pad
  row (4) or the high one (7), alternating with the gate's track so neighbouring pads never meet
  (poly pads of neighbouring gates cannot share a row or sit one row apart at the 0.46 um gate
  pitch: poly.2). `n_edge` / `p_edge` are the tightest the rules allow around the two pad rows and
  the pin strips (licon.14, licon.9, li.3 to the contact straps, npc.4) and are mirror images about
  the n-well edge (1.21 / 2.87 um), so a dual half mirrors geometrically.
- **Pins.** An input pin is an li1 strip over exactly three rows on its gate's own track through
  its pad (three on-grid access points, the fewest the template asks); the label sits on the
  middle row, off the pad (Magic's extresist gives a negative capacitance on a label over a
  contact). An output pin is the li1 that joins the n and p drains through a free track; it
  leaves the drains at their inner ends (rows 3 and 8), so the strip never runs beside a drain
  strap (no notch). The pin's shapes are the whole connected li1 of its net.
- **Contacts.** Every terminal whose net goes anywhere else gets a column of licons over its
  diffusion (within the narrower of two sharing diffusions) and an li1 strap; a shared node that
  goes nowhere else (inside a series stack) gets none. VGND terminals in the n row and VPWR in the
  p row are strapped into their rails.
- **Edge keep-outs.** Every layer the engine draws keeps half its spacing rule from both the left
  and the right edge, poly from the bottom and top edges too, li1 li.3 clear of the rails (the
  template's "Edge keep-outs"; one table of the values, `Router::edge_keep`). At the left edge the
  placement starts the first contact column (diffusion, licon, li1 strap) and the first gate
  column (poly, licon, npc and li1 of its pad) that far from x = 0, and a shape the generator names
  closer (a path, a cut, the tap's track) is refused naming the layer and the edge; at the right
  edge the width is the fewest whole sites holding every shape plus its keep-out (a dual cell's
  mirror must hold them too). Each layer and edge has its unit test
  (`tests/unit/test_edges.cpp`), and a damaged engine that drops npc's keep-out at either edge
  fails that edge's test only.
- **Internal nets** that must cross pins run on met1: along a row inside the diffusions, up a
  track that carries no pin (e.g. the driven gate's own track), 0.14 um wide between 0.29 x 0.23
  mcon pads.

## What the engine does not do (yet)

No automatic routing: the generator names every path. No gates of different nets in one column
(a split poly). Finger gates each get their own pad; the generator joins them.
