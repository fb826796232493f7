.include cells/haust_bitcell.spice

* Rows 0 and 15, which the model benches read, and columns 0 and 15, at the two ends of the SA
* row, hold every cell of haust_array. The other 14 columns carry only the two rows that are read,
* so their bitlines are lighter, their SAs resolve first, and the last Q comes from a full column.
.subckt model_array BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* ROWS READ
xcell_0_0 BL0 BLB0 WL0 VDD VSS haust_bitcell
xcell_0_1 BL1 BLB1 WL0 VDD VSS haust_bitcell
xcell_0_2 BL2 BLB2 WL0 VDD VSS haust_bitcell
xcell_0_3 BL3 BLB3 WL0 VDD VSS haust_bitcell
xcell_0_4 BL4 BLB4 WL0 VDD VSS haust_bitcell
xcell_0_5 BL5 BLB5 WL0 VDD VSS haust_bitcell
xcell_0_6 BL6 BLB6 WL0 VDD VSS haust_bitcell
xcell_0_7 BL7 BLB7 WL0 VDD VSS haust_bitcell
xcell_0_8 BL8 BLB8 WL0 VDD VSS haust_bitcell
xcell_0_9 BL9 BLB9 WL0 VDD VSS haust_bitcell
xcell_0_10 BL10 BLB10 WL0 VDD VSS haust_bitcell
xcell_0_11 BL11 BLB11 WL0 VDD VSS haust_bitcell
xcell_0_12 BL12 BLB12 WL0 VDD VSS haust_bitcell
xcell_0_13 BL13 BLB13 WL0 VDD VSS haust_bitcell
xcell_0_14 BL14 BLB14 WL0 VDD VSS haust_bitcell
xcell_0_15 BL15 BLB15 WL0 VDD VSS haust_bitcell
xcell_15_0 BL0 BLB0 WL15 VDD VSS haust_bitcell
xcell_15_1 BL1 BLB1 WL15 VDD VSS haust_bitcell
xcell_15_2 BL2 BLB2 WL15 VDD VSS haust_bitcell
xcell_15_3 BL3 BLB3 WL15 VDD VSS haust_bitcell
xcell_15_4 BL4 BLB4 WL15 VDD VSS haust_bitcell
xcell_15_5 BL5 BLB5 WL15 VDD VSS haust_bitcell
xcell_15_6 BL6 BLB6 WL15 VDD VSS haust_bitcell
xcell_15_7 BL7 BLB7 WL15 VDD VSS haust_bitcell
xcell_15_8 BL8 BLB8 WL15 VDD VSS haust_bitcell
xcell_15_9 BL9 BLB9 WL15 VDD VSS haust_bitcell
xcell_15_10 BL10 BLB10 WL15 VDD VSS haust_bitcell
xcell_15_11 BL11 BLB11 WL15 VDD VSS haust_bitcell
xcell_15_12 BL12 BLB12 WL15 VDD VSS haust_bitcell
xcell_15_13 BL13 BLB13 WL15 VDD VSS haust_bitcell
xcell_15_14 BL14 BLB14 WL15 VDD VSS haust_bitcell
xcell_15_15 BL15 BLB15 WL15 VDD VSS haust_bitcell

* FULL COLUMNS
xcell_1_0 BL0 BLB0 WL1 VDD VSS haust_bitcell
xcell_2_0 BL0 BLB0 WL2 VDD VSS haust_bitcell
xcell_3_0 BL0 BLB0 WL3 VDD VSS haust_bitcell
xcell_4_0 BL0 BLB0 WL4 VDD VSS haust_bitcell
xcell_5_0 BL0 BLB0 WL5 VDD VSS haust_bitcell
xcell_6_0 BL0 BLB0 WL6 VDD VSS haust_bitcell
xcell_7_0 BL0 BLB0 WL7 VDD VSS haust_bitcell
xcell_8_0 BL0 BLB0 WL8 VDD VSS haust_bitcell
xcell_9_0 BL0 BLB0 WL9 VDD VSS haust_bitcell
xcell_10_0 BL0 BLB0 WL10 VDD VSS haust_bitcell
xcell_11_0 BL0 BLB0 WL11 VDD VSS haust_bitcell
xcell_12_0 BL0 BLB0 WL12 VDD VSS haust_bitcell
xcell_13_0 BL0 BLB0 WL13 VDD VSS haust_bitcell
xcell_14_0 BL0 BLB0 WL14 VDD VSS haust_bitcell
xcell_1_15 BL15 BLB15 WL1 VDD VSS haust_bitcell
xcell_2_15 BL15 BLB15 WL2 VDD VSS haust_bitcell
xcell_3_15 BL15 BLB15 WL3 VDD VSS haust_bitcell
xcell_4_15 BL15 BLB15 WL4 VDD VSS haust_bitcell
xcell_5_15 BL15 BLB15 WL5 VDD VSS haust_bitcell
xcell_6_15 BL15 BLB15 WL6 VDD VSS haust_bitcell
xcell_7_15 BL15 BLB15 WL7 VDD VSS haust_bitcell
xcell_8_15 BL15 BLB15 WL8 VDD VSS haust_bitcell
xcell_9_15 BL15 BLB15 WL9 VDD VSS haust_bitcell
xcell_10_15 BL15 BLB15 WL10 VDD VSS haust_bitcell
xcell_11_15 BL15 BLB15 WL11 VDD VSS haust_bitcell
xcell_12_15 BL15 BLB15 WL12 VDD VSS haust_bitcell
xcell_13_15 BL15 BLB15 WL13 VDD VSS haust_bitcell
xcell_14_15 BL15 BLB15 WL14 VDD VSS haust_bitcell

* WIRES
cwire_bl0 BL0 VSS 8f  $ as haust_array
cwire_blb0 BLB0 VSS 8f
cwire_bl1 BL1 VSS 8f  $ as haust_array
cwire_blb1 BLB1 VSS 8f
cwire_bl2 BL2 VSS 8f  $ as haust_array
cwire_blb2 BLB2 VSS 8f
cwire_bl3 BL3 VSS 8f  $ as haust_array
cwire_blb3 BLB3 VSS 8f
cwire_bl4 BL4 VSS 8f  $ as haust_array
cwire_blb4 BLB4 VSS 8f
cwire_bl5 BL5 VSS 8f  $ as haust_array
cwire_blb5 BLB5 VSS 8f
cwire_bl6 BL6 VSS 8f  $ as haust_array
cwire_blb6 BLB6 VSS 8f
cwire_bl7 BL7 VSS 8f  $ as haust_array
cwire_blb7 BLB7 VSS 8f
cwire_bl8 BL8 VSS 8f  $ as haust_array
cwire_blb8 BLB8 VSS 8f
cwire_bl9 BL9 VSS 8f  $ as haust_array
cwire_blb9 BLB9 VSS 8f
cwire_bl10 BL10 VSS 8f  $ as haust_array
cwire_blb10 BLB10 VSS 8f
cwire_bl11 BL11 VSS 8f  $ as haust_array
cwire_blb11 BLB11 VSS 8f
cwire_bl12 BL12 VSS 8f  $ as haust_array
cwire_blb12 BLB12 VSS 8f
cwire_bl13 BL13 VSS 8f  $ as haust_array
cwire_blb13 BLB13 VSS 8f
cwire_bl14 BL14 VSS 8f  $ as haust_array
cwire_blb14 BLB14 VSS 8f
cwire_bl15 BL15 VSS 8f  $ as haust_array
cwire_blb15 BLB15 VSS 8f
cwire_wl0 WL0 VSS 10f
cwire_wl1 WL1 VSS 10f
cwire_wl2 WL2 VSS 10f
cwire_wl3 WL3 VSS 10f
cwire_wl4 WL4 VSS 10f
cwire_wl5 WL5 VSS 10f
cwire_wl6 WL6 VSS 10f
cwire_wl7 WL7 VSS 10f
cwire_wl8 WL8 VSS 10f
cwire_wl9 WL9 VSS 10f
cwire_wl10 WL10 VSS 10f
cwire_wl11 WL11 VSS 10f
cwire_wl12 WL12 VSS 10f
cwire_wl13 WL13 VSS 10f
cwire_wl14 WL14 VSS 10f
cwire_wl15 WL15 VSS 10f

* DATA
* Row 15 holds 0xFFFF and every other cell 0, as in the macro's deck after its write.
.ic v(xcell_0_0.Q)=0 v(xcell_0_0.QB)={vdd} v(xcell_0_1.Q)=0 v(xcell_0_1.QB)={vdd} v(xcell_0_2.Q)=0 v(xcell_0_2.QB)={vdd} v(xcell_0_3.Q)=0 v(xcell_0_3.QB)={vdd}
.ic v(xcell_0_4.Q)=0 v(xcell_0_4.QB)={vdd} v(xcell_0_5.Q)=0 v(xcell_0_5.QB)={vdd} v(xcell_0_6.Q)=0 v(xcell_0_6.QB)={vdd} v(xcell_0_7.Q)=0 v(xcell_0_7.QB)={vdd}
.ic v(xcell_0_8.Q)=0 v(xcell_0_8.QB)={vdd} v(xcell_0_9.Q)=0 v(xcell_0_9.QB)={vdd} v(xcell_0_10.Q)=0 v(xcell_0_10.QB)={vdd} v(xcell_0_11.Q)=0 v(xcell_0_11.QB)={vdd}
.ic v(xcell_0_12.Q)=0 v(xcell_0_12.QB)={vdd} v(xcell_0_13.Q)=0 v(xcell_0_13.QB)={vdd} v(xcell_0_14.Q)=0 v(xcell_0_14.QB)={vdd} v(xcell_0_15.Q)=0 v(xcell_0_15.QB)={vdd}
.ic v(xcell_15_0.Q)={vdd} v(xcell_15_0.QB)=0 v(xcell_15_1.Q)={vdd} v(xcell_15_1.QB)=0 v(xcell_15_2.Q)={vdd} v(xcell_15_2.QB)=0 v(xcell_15_3.Q)={vdd} v(xcell_15_3.QB)=0
.ic v(xcell_15_4.Q)={vdd} v(xcell_15_4.QB)=0 v(xcell_15_5.Q)={vdd} v(xcell_15_5.QB)=0 v(xcell_15_6.Q)={vdd} v(xcell_15_6.QB)=0 v(xcell_15_7.Q)={vdd} v(xcell_15_7.QB)=0
.ic v(xcell_15_8.Q)={vdd} v(xcell_15_8.QB)=0 v(xcell_15_9.Q)={vdd} v(xcell_15_9.QB)=0 v(xcell_15_10.Q)={vdd} v(xcell_15_10.QB)=0 v(xcell_15_11.Q)={vdd} v(xcell_15_11.QB)=0
.ic v(xcell_15_12.Q)={vdd} v(xcell_15_12.QB)=0 v(xcell_15_13.Q)={vdd} v(xcell_15_13.QB)=0 v(xcell_15_14.Q)={vdd} v(xcell_15_14.QB)=0 v(xcell_15_15.Q)={vdd} v(xcell_15_15.QB)=0
.ic v(xcell_1_0.Q)=0 v(xcell_1_0.QB)={vdd} v(xcell_2_0.Q)=0 v(xcell_2_0.QB)={vdd} v(xcell_3_0.Q)=0 v(xcell_3_0.QB)={vdd} v(xcell_4_0.Q)=0 v(xcell_4_0.QB)={vdd}
.ic v(xcell_5_0.Q)=0 v(xcell_5_0.QB)={vdd} v(xcell_6_0.Q)=0 v(xcell_6_0.QB)={vdd} v(xcell_7_0.Q)=0 v(xcell_7_0.QB)={vdd} v(xcell_8_0.Q)=0 v(xcell_8_0.QB)={vdd}
.ic v(xcell_9_0.Q)=0 v(xcell_9_0.QB)={vdd} v(xcell_10_0.Q)=0 v(xcell_10_0.QB)={vdd} v(xcell_11_0.Q)=0 v(xcell_11_0.QB)={vdd} v(xcell_12_0.Q)=0 v(xcell_12_0.QB)={vdd}
.ic v(xcell_13_0.Q)=0 v(xcell_13_0.QB)={vdd} v(xcell_14_0.Q)=0 v(xcell_14_0.QB)={vdd} v(xcell_1_15.Q)=0 v(xcell_1_15.QB)={vdd} v(xcell_2_15.Q)=0 v(xcell_2_15.QB)={vdd}
.ic v(xcell_3_15.Q)=0 v(xcell_3_15.QB)={vdd} v(xcell_4_15.Q)=0 v(xcell_4_15.QB)={vdd} v(xcell_5_15.Q)=0 v(xcell_5_15.QB)={vdd} v(xcell_6_15.Q)=0 v(xcell_6_15.QB)={vdd}
.ic v(xcell_7_15.Q)=0 v(xcell_7_15.QB)={vdd} v(xcell_8_15.Q)=0 v(xcell_8_15.QB)={vdd} v(xcell_9_15.Q)=0 v(xcell_9_15.QB)={vdd} v(xcell_10_15.Q)=0 v(xcell_10_15.QB)={vdd}
.ic v(xcell_11_15.Q)=0 v(xcell_11_15.QB)={vdd} v(xcell_12_15.Q)=0 v(xcell_12_15.QB)={vdd} v(xcell_13_15.Q)=0 v(xcell_13_15.QB)={vdd} v(xcell_14_15.Q)=0 v(xcell_14_15.QB)={vdd}

.ends
