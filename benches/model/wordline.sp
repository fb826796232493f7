HAUST wordline path: CLK to WL 50% through the controller, its VDDP buffers and a wordline driver row
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include build/haust_ctrl.spice
.include cells/haust_pwr.spice
.include cells/haust_ctlbuf.spice
.include cells/haust_rowdec.spice
.include cells/haust_wldrv.spice
.include cells/haust_precharge.spice
.include cells/haust_wdrv.spice
.include benches/model/array.inc

* BENCH GATE
.subckt bench_inv A Y VDD VSS wn=1 wp=2
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* TIMELINE
* The controller starts as PD leaves it. Its first edge reads row 0 through the start flop, which
* sets woken; the done event closes that access. The second edge reads row 15 through the CLK term
* alone, as every access but the first after PD does, and it is the one measured.
.param t_clk1=1n t_hold=2n t_event=5n t_event_end=6n t_clk2=11n t_end=12.6n

* SUPPLIES
vdd VDD 0 {vdd}
vddc VDDC 0 {vdd}

* POWER BLOCK
* Starts powered up: main header on, detector tripped, clamps off.
vpd PD_SRC 0 0
rpd PD_SRC PD 100
xpwr PD VDDP PGOOD CLAMP VDD 0 haust_pwr
.ic v(VDDP)={vdd} v(PGOOD)={vdd} v(CLAMP)=0 v(xpwr.HG)=0 v(xpwr.HGB)={vdd} v(xpwr.GOOD)={vdd}
+ v(xpwr.DETB)=0 v(xpwr.RAMP)=0 v(xpwr.RG)={vdd} v(xpwr.PDB)={vdd} v(xpwr.PDD)=0

* HOST
* 100 ps edges through 100 ohm. The address moves to 15 one hold time after the first edge.
vclk CLK_SRC 0 pwl(0 0 {t_clk1} 0 {t_clk1+100p} {vdd} {t_clk1+2n} {vdd} {t_clk1+2.1n} 0
+ {t_clk2} 0 {t_clk2+100p} {vdd})
rclk CLK_SRC CLK 100
va0 A_SRC 0 pwl(0 0 {t_hold} 0 {t_hold+100p} {vdd})
ra0 A_SRC A0 100
ra1 A_SRC A1 100
ra2 A_SRC A2 100
ra3 A_SRC A3 100
vwe WE_SRC 0 0
rwe WE_SRC WE 100
vspd SPD_SRC 0 {spd*vdd}
rspd SPD_SRC SPD 100
vdata D_SRC 0 0
rd0 D_SRC D0 100
rd1 D_SRC D1 100
rd2 D_SRC D2 100
rd3 D_SRC D3 100
rd4 D_SRC D4 100
rd5 D_SRC D5 100
rd6 D_SRC D6 100
rd7 D_SRC D7 100
rd8 D_SRC D8 100
rd9 D_SRC D9 100
rd10 D_SRC D10 100
rd11 D_SRC D11 100
rd12 D_SRC D12 100
rd13 D_SRC D13 100
rd14 D_SRC D14 100
rd15 D_SRC D15 100

* DONE EVENT
* In place of the done stage, which needs the sense path, a 100 ps pulse through 100 ohm closes the
* first access. READY drives the done stage's input inverter.
vevent DONE_EV_SRC 0 pwl(0 0 {t_event} 0 {t_event+100p} {vdd} {t_event_end} {vdd} {t_event_end+100p} 0)
revent DONE_EV_SRC DONE_EV 100
xready READY READYB VDD 0 bench_inv wn=0.42 wp=0.84

* CONTROLLER AND BUFFERS
xctrl CLK PD A0 A1 A2 A3 WE SPD D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DONE_EV PGOOD
+ WLEN_CTRL AL0_CTRL AL1_CTRL AL2_CTRL AL3_CTRL WEL_CTRL FAST_CTRL DL0_CTRL DL1_CTRL DL2_CTRL DL3_CTRL
+ DL4_CTRL DL5_CTRL DL6_CTRL DL7_CTRL DL8_CTRL DL9_CTRL DL10_CTRL DL11_CTRL DL12_CTRL DL13_CTRL DL14_CTRL
+ DL15_CTRL READY VDDC 0 haust_ctrl
xctlbuf WLEN_CTRL AL0_CTRL AL1_CTRL AL2_CTRL AL3_CTRL WEL_CTRL FAST_CTRL DL0_CTRL DL1_CTRL DL2_CTRL
+ DL3_CTRL DL4_CTRL DL5_CTRL DL6_CTRL DL7_CTRL DL8_CTRL DL9_CTRL DL10_CTRL DL11_CTRL DL12_CTRL DL13_CTRL
+ DL14_CTRL DL15_CTRL WLEN AL0 AL1 AL2 AL3 WEL FAST DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11
+ DL12 DL13 DL14 DL15 VDDP 0 haust_ctlbuf

* ROWS
xdec AL0 AL1 AL2 AL3 DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14
+ DEC15 VDDP 0 haust_rowdec
xwl DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14 DEC15 FAST WLEN
+ STOP CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RWLF VDDP 0 haust_wldrv

* COLUMNS
* The precharge, the write drivers and the core load WLEN as in the macro, and the core's STOP
* closes the first access.
xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9
+ BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 model_array
xpre BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9
+ BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WLEN VDDP 0 haust_precharge
xwdrv DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 WEL WLEN
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9
+ BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDDP 0 haust_wdrv
xcore BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9
+ BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 RWL RWLF WLEN WEL
+ SAO0 SAO1 SAO2 SAO3 SAO4 SAO5 SAO6 SAO7 SAO8 SAO9 SAO10 SAO11 SAO12 SAO13 SAO14 SAO15
+ SAOB0 SAOB1 SAOB2 SAOB3 SAOB4 SAOB5 SAOB6 SAOB7 SAOB8 SAOB9 SAOB10 SAOB11 SAOB12 SAOB13 SAOB14 SAOB15
+ STOP VDDP VDD 0 haust_core

* WIRE ESTIMATES
* As haust.spice.
cwire_wlen WLEN 0 25f
cwire_wel WEL 0 15f
cwire_stop STOP 0 10f
cwire_done_ev DONE_EV 0 8f
cwire_ready READY 0 5f
cwire_pgood PGOOD 0 10f
cwire_fast FAST 0 5f
cwire_al0 AL0 0 5f
cwire_al1 AL1 0 5f
cwire_al2 AL2 0 5f
cwire_al3 AL3 0 5f
cwire_dl0 DL0 0 6f
cwire_dl1 DL1 0 6f
cwire_dl2 DL2 0 6f
cwire_dl3 DL3 0 6f
cwire_dl4 DL4 0 6f
cwire_dl5 DL5 0 6f
cwire_dl6 DL6 0 6f
cwire_dl7 DL7 0 6f
cwire_dl8 DL8 0 6f
cwire_dl9 DL9 0 6f
cwire_dl10 DL10 0 6f
cwire_dl11 DL11 0 6f
cwire_dl12 DL12 0 6f
cwire_dl13 DL13 0 6f
cwire_dl14 DL14 0 6f
cwire_dl15 DL15 0 6f

.save v(CLK) v(WLEN) v(WL0) v(WL15)
.tran 10p {t_end}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wordline.dat v(CLK) v(WLEN) v(WL0) v(WL15)
.endc
.end
