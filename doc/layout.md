# Column layout

The bit column is drawn by `layout/column.tcl`, a Magic script that places the kit's generated transistors and
draws every wire, contact, tap and well itself. `make layout` runs it in batch, writes `build/layout/column.gds`
and renders the picture of section 8. The configuration `signoff/column.toml` judges the drawing: DRC in the
kit's KLayout deck and in Magic's full rules, LVS against `spice/column.spice` and its leaf netlists, and the
column's rows on the extracted netlist.

## 1. Floorplan

The column is 5.2 µm wide and 81.005 µm tall, 421.2 µm² at its pitch. The array lies above the periphery, and the
periphery is built of strips whose nFETs sit along a VSS rail and whose pFETs sit along a VVDD rail, flipped in
turn so that neighbours share rails. The blocks are listed below from the array down.

| Block | Height (µm) | Contents |
|---|---|---|
| Array | 41.40 | 16 cells of 2.4 µm in flipped pairs; tap rows of 1.0 µm below row 0, between rows 7 and 8 and above row 15 |
| Sense enable | 4.175 | SAE inverter, tail device, the four reset nFETs, SAE rail |
| Sense pFETs | 6.10 | input pair and cross-coupled pFETs in common centroid |
| Sense latch | 2.80 | cross-coupled nFETs, the holder's set nFET (ob) and reset nFET (oa), no pFET |
| Output holder | 4.35 | the holder's cross-coupled nFETs, its two pull-up stacks and its GRST reset nFET |
| Output | 4.015 | output driver, GRST rail |
| Write drivers | 5.115 | pull-ups, predischarge pair, PDIS rail |
| Write pull-down | 3.98 | the WDEN and data nFETs of the two pull-down stacks, WDEN rail |
| Write NAND | 3.595 | put and puc gates |
| Data latch | 5.055 | transmission gate, inverter, clocked inverter and clock inverter, GCLK rail, D pin, n-well tap row |

BL and BLB run in metal2 through the array and in metal3 down to the write drivers. Each pull-down stack lies
under its driver's bitline node and is joined to it in li, so the bitlines' metal3 ends at the drivers. Signals
between strips run in metal2, and metal4 straps join the periphery's VSS and VVDD rails.

## 2. Pitch

The pitch holds five device columns of the periphery at 1.04 µm: a transistor of length 0.15 µm with a contact on
each side is 0.73 µm wide, and neighbours keep 0.31 µm of field between them for li stubs. The cell alone needs
3.9 µm (two access devices and the n-well between them), so it is drawn at the periphery's pitch, the extra width
lying between the access devices and the well.

## 3. Bit cell

The access devices are turned a quarter, gate across and length along the bitline, so that each flipped pair of
rows shares one bitline contact on each side: each bitline carries eight contacts for sixteen cells. The two
pFETs share one VDD contact. Q runs in li along the left and bottom of the cell and QB along the right and top,
so the cross-coupling needs no crossing, and the cell is the same after a half turn but for the bitline side. The
wordline is a metal1 rail on the access devices' gate pads. Taps are in the tap rows: an n-well tap on VDD down
the middle and a substrate tap under each pair of access devices, on two metal2 VSS lines. Their centres lie 1.25
µm from the column's edges, 0.7 µm from the bitlines' centres.

## 4. Matching

The sense amplifier's pFETs are two diffusion columns of fingers turned a quarter. Each device of the input pair
(W 1.0 µm, L 0.5 µm) and of the cross-coupled pair (W 1.0 µm, L 0.15 µm) is split into two fingers of W 0.5 µm,
one in each column, placed point-symmetrically about one centre, so each pair has a common centroid. Every finger
has one shared diffusion region and one end facing a 0.27 µm gap, and each column has its gate pads on its outer
side, so the fingers of both devices of a pair see the same edges and no dummy is needed. The tail's li meets
each shared region on its column's centre line. The cross-coupled nFETs (W 0.64 µm) cannot be split into fingers
of 0.42 µm or more. They are mirror images about the column axis, with a substrate tap between them and one of
the holder's input nFETs outside each (ob on qlb at the left, oa on ql at the right), so both see the same edges
and oa and ob carry the same gates.

BL and BLB are drawn as mirror images from the cells to the drivers, and in the cell Q and QB are routed
point-symmetrically. The extracted wiring capacitance of the bitlines is given below (the balance row of
`signoff run signoff/column.toml`).

| Net | Wiring capacitance (fF) |
|---|---|
| BL | 14.98 |
| BLB | 15.10 |
| Imbalance, difference over mean | 0.78 % (row limit 2 %) |

## 5. Shields

Without a shield each bitline lies 1.1 µm, centre to centre, from the neighbouring column's opposite bitline, and
both bitlines of every column rise in a read. A metal2 VSS line therefore runs along each edge of the array. Each
column draws a 0.14 µm half of it (x 0 to 0.14 µm and 5.06 to 5.2 µm), which the neighbour completes, and ties it
to the substrate taps' VSS in metal1 at every tap row. With the shields `make tile` gives 1.84 fF from a bitline
to the neighbour's opposite bitline, against 3.575 fF without them. The rest is the bitlines' metal3 in the
periphery, which is not shielded.

## 6. Pins and probed nets

Every port is labelled on metal in the top cell, as listed below.

| Port | Layer | Place |
|---|---|---|
| WL0 to WL15 | metal1 | wordline rails, left end |
| PDIS, SAE, GRST, WDEN, GCLK | metal1 | rails across the pitch |
| D, OUT | metal1 | tracks in the data latch and output strips |
| VDD | metal2 | middle line of the array, bottom tap row |
| VVDD, VSS | metal4 | straps over the periphery |

The inner nets that benches probe carry labels as well. The extraction names them as the schematic does, with
each hierarchy separator turned into an underscore, so a bench reaches a storage node as `xcol.xcell15_q` and the
schematic's `xcol.xcell15.q` and the extracted netlist's node are one name to signoff. The labelled nets are
listed below.

| Net | Label | Extracted name |
|---|---|---|
| Bitlines | BL, BLB (metal2) | bl, blb |
| Storage nodes, every cell | xcellN_Q, xcellN_QB (li) | xcellN_q, xcellN_qb |
| StrongARM outputs | xsa_oa, xsa_ob (metal2) | xsa_oa, xsa_ob |
| StrongARM inner nodes and tail | xsa_xa, xsa_xb, xsa_tail (metal2) | xsa_xa, xsa_xb, xsa_tail |
| Output holder | xsa_ql, xsa_qlb (metal2) | xsa_ql, xsa_qlb |

## 7. Figures

The figures below come from `make layout` and `signoff run signoff/column.toml` in the CI run of commit b29a391
(a clean clone with an empty HOME). The run passed DRC, LVS, the column and balance rows at the five corners and
the planted jogged bitline, which the balance row caught at 3.44 %.

| Figure | Value |
|---|---|
| Height reported by Magic | 81.005 µm |
| Bounding box, with the n-well's 0.2 µm overhang on each side | 454.08 µm² |
| Wiring capacitance of all nets | 138.5 fF |
| Transistors drawn | 118, 114 once parallel fingers are merged |
| Wrong reads of cells 0, 8 and 15, each value written and read back | 0 at every corner |
| Column bench time | 3 s a corner, the five corners run at once |

The least bitline split at SAE in those reads is given below for each corner.

| Corner | tt | ss_cold | ff_hot | fs_cold | sf_cold |
|---|---|---|---|---|---|
| Least split (mV) | 583.1 | 449.0 | 707.3 | 687.9 | 521.0 |

## 8. Picture

`doc/plots/column_layout.png` is generated by `make layout` from `build/layout/column.gds` (by
`tools/layout_png.py`) and is not edited by hand. It shows the whole column, and beside it, three times larger,
the bottom tap row with rows 0 and 1, and the sense amplifier's pFET block.
