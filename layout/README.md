# H0 section layout

The compensated H0 section is drawn by `layout/h0_section.tcl`, a Magic script
that places the kit's own device generators and draws every wire at fixed
coordinates. `make layout` writes `build/layout/h0_section.gds`, and
`make layout-png` renders `doc/h0_section_layout.png` from it with
`layout/png.py`. Neither the GDS nor the extraction is committed.

## 1 Floorplan

The block has three horizontal bands.

- The switch row at the bottom holds every MOSFET, each in its own guard ring.
  A device's even diffusion strips join on a metal2 bar that leaves to the
  left, its odd strips on a second bar, and its gate on the right; each ends in
  a vertical metal2 lane.
- The channel above it holds one metal3 track per net. Lanes from the row
  rise to their track, and metal4 lanes drop to it from the capacitor array.
- The capacitor array on top is a 6 by 5 grid of MIM sites with a ring of
  dummies, whose shorted plates are tied to VSS. Every capacitor leaves in
  metal4 down the gaps between columns, its top plate to the left and its
  bottom plate to the right.

The supply rails run in metal2 under the row, and each guard ring is strapped
down to its rail in metal1.

## 2 Matching

The output copies and Cf_o share the middle row of the array, both pairs
symmetric about its centre. The estimate copies sit in the row above, and
Ca with Cf_e in the row below. The OTA's input pair is drawn finger by finger
and its mirror in two-finger units, each interdigitated ABBA about the tail.

## 3 Coupling

The track order keeps the short, busy nets next to the row: sum, x, then a
VCM track that parts x from amp, whose coupling would add to Cf_o. The
phase tracks come next, so their lanes cross sum and x only near the
switches that use them.

## 4 Ports

The ports are labelled on the left ends of their metal3 tracks, in the
order of the `h0_section` subcircuit.
