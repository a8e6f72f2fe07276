* ----------------------------------------------------------------------------
* column.spice: one bit column, 16 cells with predischarge, write driver, SA
* ----------------------------------------------------------------------------
* The bitline wiring comes from the extraction of the drawn column
* (layout/column.tcl), so this schematic carries no wire estimate.

* access device of bitcell, for the loads of column_lite
.param wacc = 0.42 lacc = 1.5

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D GCLK WDEN GRST SAE OUT VDD VVDD VSS

* cells
xcell0  BL BLB WL0  VDD VSS bitcell
xcell1  BL BLB WL1  VDD VSS bitcell
xcell2  BL BLB WL2  VDD VSS bitcell
xcell3  BL BLB WL3  VDD VSS bitcell
xcell4  BL BLB WL4  VDD VSS bitcell
xcell5  BL BLB WL5  VDD VSS bitcell
xcell6  BL BLB WL6  VDD VSS bitcell
xcell7  BL BLB WL7  VDD VSS bitcell
xcell8  BL BLB WL8  VDD VSS bitcell
xcell9  BL BLB WL9  VDD VSS bitcell
xcell10 BL BLB WL10 VDD VSS bitcell
xcell11 BL BLB WL11 VDD VSS bitcell
xcell12 BL BLB WL12 VDD VSS bitcell
xcell13 BL BLB WL13 VDD VSS bitcell
xcell14 BL BLB WL14 VDD VSS bitcell
xcell15 BL BLB WL15 VDD VSS bitcell

* periphery
xpdis  BL BLB PDIS VSS                  pdis
xwdrv  D GCLK WDEN BL BLB VVDD VSS wdrv
xsa    BL BLB SAE GRST OUT VVDD VSS     sa
.ends column

* ----------------------------------------------------------------------------
* column_lite: row 15 as transistors, rows 0 to 14 as device loads
* ----------------------------------------------------------------------------
* The critical-path netlist keeps one cell of each non-critical column, and the
* other 15 cells are represented by nfet_01v8_lvt loads sized as the access
* devices of bitcell.

.subckt column_lite WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D GCLK WDEN GRST SAE OUT VDD VVDD VSS

* live cell
xcell15 BL BLB WL15 VDD VSS bitcell

* wordline loads of rows 0 to 14
* Each is as wide as two access devices, with drain and source at VSS (gate load).
xwll0  VSS WL0  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}
xwll1  VSS WL1  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}
xwll2  VSS WL2  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}
xwll3  VSS WL3  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}
xwll4  VSS WL4  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}
xwll5  VSS WL5  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}
xwll6  VSS WL6  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}
xwll7  VSS WL7  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}
xwll8  VSS WL8  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}
xwll9  VSS WL9  VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}
xwll10 VSS WL10 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}
xwll11 VSS WL11 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}
xwll12 VSS WL12 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}
xwll13 VSS WL13 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}
xwll14 VSS WL14 VSS VSS sky130_fd_pr__nfet_01v8_lvt W={2*wacc} L={lacc} nf=2 ad={wacc*0.29} as={2*wacc*0.29} pd={2*(wacc+0.29)} ps={4*(wacc+0.29)}

* bitline loads of rows 0 to 14
* Each is as wide as 15 access devices, with its gate at VSS (their drain
* junctions and off-current).
xbll   BL  VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W={15*wacc} L={lacc} nf=15 ad={8*wacc*0.29} as={8*wacc*0.29} pd={16*(wacc+0.29)} ps={16*(wacc+0.29)}
xbllb  BLB VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W={15*wacc} L={lacc} nf=15 ad={8*wacc*0.29} as={8*wacc*0.29} pd={16*(wacc+0.29)} ps={16*(wacc+0.29)}

* periphery
xpdis  BL BLB PDIS VSS                  pdis
xwdrv  D GCLK WDEN BL BLB VVDD VSS wdrv
xsa    BL BLB SAE GRST OUT VVDD VSS     sa

* wiring from the extracted column (layout/column.tcl)
cwbl   BL   VSS 15.1f
cwblb  BLB  VSS 15.2f
cwpdis PDIS VSS 1.4f
cwsae  SAE  VSS 1.5f
cwgclk GCLK VSS 2.3f
cwwden WDEN VSS 4.3f
cwwl0  WL0  VSS 1.73f
cwwl1  WL1  VSS 1.73f
cwwl2  WL2  VSS 1.73f
cwwl3  WL3  VSS 1.73f
cwwl4  WL4  VSS 1.73f
cwwl5  WL5  VSS 1.73f
cwwl6  WL6  VSS 1.73f
cwwl7  WL7  VSS 1.73f
cwwl8  WL8  VSS 1.73f
cwwl9  WL9  VSS 1.73f
cwwl10 WL10 VSS 1.73f
cwwl11 WL11 VSS 1.73f
cwwl12 WL12 VSS 1.73f
cwwl13 WL13 VSS 1.73f
cwwl14 WL14 VSS 1.73f
cwwl15 WL15 VSS 1.73f
.ends column_lite
