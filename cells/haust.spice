.include build/haust_ctrl.spice
.include cells/haust_pwr.spice
.include cells/haust_ctlbuf.spice
.include cells/haust_rowdec.spice
.include cells/haust_wldrv.spice
.include cells/haust_array.spice
.include cells/haust_precharge.spice
.include cells/haust_wdrv.spice
.include cells/haust_core.spice
.include cells/haust_outlatch.spice
.include cells/haust_done.spice

.subckt haust CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE SPD PD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 DONE VDD VDDC VSS

* CONTROL
xctrl CLK PD A0 A1 A2 A3 WE SPD D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DONE_EV PGOOD WLEN_CTRL AL0_CTRL AL1_CTRL AL2_CTRL AL3_CTRL WEL_CTRL FAST_CTRL DL0_CTRL DL1_CTRL DL2_CTRL DL3_CTRL DL4_CTRL DL5_CTRL DL6_CTRL DL7_CTRL DL8_CTRL DL9_CTRL DL10_CTRL DL11_CTRL DL12_CTRL DL13_CTRL DL14_CTRL DL15_CTRL READY VDDC VSS haust_ctrl
* The controller's outputs reach the macro through buffers on VDDP, so their loads are drawn from VDD.
* READY alone goes straight to the done stage: both stay powered in PD, where READY must hold DONE low
* while VDDP is empty or ramping.
xctlbuf WLEN_CTRL AL0_CTRL AL1_CTRL AL2_CTRL AL3_CTRL WEL_CTRL FAST_CTRL DL0_CTRL DL1_CTRL DL2_CTRL DL3_CTRL DL4_CTRL DL5_CTRL DL6_CTRL DL7_CTRL DL8_CTRL DL9_CTRL DL10_CTRL DL11_CTRL DL12_CTRL DL13_CTRL DL14_CTRL DL15_CTRL WLEN AL0 AL1 AL2 AL3 WEL FAST DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 VDDP VSS haust_ctlbuf
xpwr PD VDDP PGOOD CLAMP VDD VSS haust_pwr

* ROWS
xdec AL0 AL1 AL2 AL3 DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14 DEC15 VDDP VSS haust_rowdec
xwl DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14 DEC15 FAST WLEN STOP CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RWLF VDDP VSS haust_wldrv

* COLUMNS
xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS haust_array
xpre BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WLEN VDDP VSS haust_precharge
xwdrv DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 WEL WLEN BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDDP VSS haust_wdrv
xcore BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 RWL RWLF WLEN WEL SAO0 SAO1 SAO2 SAO3 SAO4 SAO5 SAO6 SAO7 SAO8 SAO9 SAO10 SAO11 SAO12 SAO13 SAO14 SAO15 SAOB0 SAOB1 SAOB2 SAOB3 SAOB4 SAOB5 SAOB6 SAOB7 SAOB8 SAOB9 SAOB10 SAOB11 SAOB12 SAOB13 SAOB14 SAOB15 STOP VDDP VDD VSS haust_core

* OUTPUTS
xout SAO0 SAO1 SAO2 SAO3 SAO4 SAO5 SAO6 SAO7 SAO8 SAO9 SAO10 SAO11 SAO12 SAO13 SAO14 SAO15 SAOB0 SAOB1 SAOB2 SAOB3 SAOB4 SAOB5 SAOB6 SAOB7 SAOB8 SAOB9 SAOB10 SAOB11 SAOB12 SAOB13 SAOB14 SAOB15 PGOOD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 AGREE0 AGREE1 AGREE2 AGREE3 AGREE4 AGREE5 AGREE6 AGREE7 AGREE8 AGREE9 AGREE10 AGREE11 AGREE12 AGREE13 AGREE14 AGREE15 VDD VSS haust_outlatch
xdone AGREE0 AGREE1 AGREE2 AGREE3 AGREE4 AGREE5 AGREE6 AGREE7 AGREE8 AGREE9 AGREE10 AGREE11 AGREE12 AGREE13 AGREE14 AGREE15 STOP WEL READY PGOOD DONE_EV DONE VDD VSS haust_done

* WIRE ESTIMATES
cwire_wlen WLEN VSS 25f  $ 120 um across decoder, precharge, write drivers and replica
cwire_wel WEL VSS 15f  $ 70 um to the write drivers, SAE driver and done stage
cwire_stop STOP VSS 10f  $ 50 um from the SA row to the wordline drivers and done stage
cwire_done_ev DONE_EV VSS 8f  $ 40 um back to the controller
cwire_ready READY VSS 5f
cwire_pgood PGOOD VSS 10f  $ 50 um to the controller, output latches and done stage
cwire_fast FAST VSS 5f  $ 25 um to the replica wordline drivers
cwire_al0 AL0 VSS 5f
cwire_al1 AL1 VSS 5f
cwire_al2 AL2 VSS 5f
cwire_al3 AL3 VSS 5f
cwire_dl0 DL0 VSS 6f
cwire_dl1 DL1 VSS 6f
cwire_dl2 DL2 VSS 6f
cwire_dl3 DL3 VSS 6f
cwire_dl4 DL4 VSS 6f
cwire_dl5 DL5 VSS 6f
cwire_dl6 DL6 VSS 6f
cwire_dl7 DL7 VSS 6f
cwire_dl8 DL8 VSS 6f
cwire_dl9 DL9 VSS 6f
cwire_dl10 DL10 VSS 6f
cwire_dl11 DL11 VSS 6f
cwire_dl12 DL12 VSS 6f
cwire_dl13 DL13 VSS 6f
cwire_dl14 DL14 VSS 6f
cwire_dl15 DL15 VSS 6f
.ends
