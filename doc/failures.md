# Design failures

## 5. Column layout

Each entry is a failure met while drawing the column (`layout/column.tcl`), with its cause and fix. The checks
were Magic's full DRC inside the drawing script while each block was drawn, then `signoff run
signoff/column.toml --only drc,lvs,pex` on the whole column.

**5.1 Wells of the generated pFETs broke the strips' n-well.** Each generated pFET carries its own n-well, 0.31 µm
beyond its diffusion, and where a strip's well ended 0.01 to 0.13 µm short of it Magic found n-well notches
(nwell.2a). Fix: every strip's well covers the generated wells, running 0.2 µm past the pitch on each side,
where it merges with the neighbouring column's.

**5.2 Same-net li shapes closer than 0.17 µm.** An mcon landing beside a contact stripe of the same net left a
0.03 µm gap, which DRC counts as a spacing error whatever the nets (li.3). Fix: such landings are drawn as one
solid li shape with the stripes they join.

**5.3 Poly necks between gate pads and gates.** A neck 0.27 µm high between a pad and a 0.5 µm gate, or a gate
ending in the middle of an offset pad, left notches narrower than the rules (poly.2, poly.1a). Fix: the neck is
as high as the gate it joins, and a gate runs to its pad's far edge.

**5.4 via2 drawn at 0.40 µm.** Magic's via2 is the cut with its 0.04 µm border (0.28 µm at least), and metal2
must reach 0.045 µm beyond it in one direction (via2.4a). Fix: via2 of 0.28 µm with metal2 of 0.37 µm along one
side and metal3 of 0.34 µm.

**5.5 Two blocks used one instance name.** The write path's WDEN inverter reused the sense amplifier's names
(ien_n, ien_p), and the script stopped at the second selection. Fix: unique names (iwen_n, iwen_p). Since Magic
exits 0 after a script error, `make layout` now fails when no GDS was written.

**5.6 First whole-column DRC.** KLayout and Magic found via1 spacing and metal2 notches where the first VSS strap
tap sat beside the array's VSS via, and metal3 spacing of 0.09 µm between a VSS strap tap and BLB's metal3
landing in the driver strip. Fix: that strap tap moved 0.4 µm left, and both bitline landings moved up to 1.0 µm
above the driver strip's rail, still mirror images. LVS matched at the first run, and the bitlines' wiring
capacitance differed by 0.91 %.
