Write margin and restore, row 15 of column 0 written from 1 to 0
.include cells/haust_core.spice
.include cells/haust_bitcell.spice
.include cells/haust_wldrv.spice
.include cells/haust_precharge.spice
.include cells/haust_wdrv.spice

* BENCH DRIVER
.subckt bench_inv A Y VDD VSS wn=1 wp=2
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.param t_wlen=0.3n
.param t_close=4.3n

* SUPPLIES
vddp VDDP 0 {vdd}
vdda VDD 0 {vdd}

* CONTROLS
* WLEN from 100 ps edges through two inverters, WE and D0 set while idle. Row 15 is decoded.
* WLEN falls long after the write timer has closed the wordline, and the precharge then restores
* the bitline that the write driver pulled to ground.
vstart START_SRC 0 pwl(0 0 {t_wlen} 0 {t_wlen+100p} {vdd} {t_close} {vdd} {t_close+100p} 0)
rstart START_SRC START 100
xwlenb START WLENB VDDP 0 bench_inv wn=1 wp=2
xwlen WLENB WLEN VDDP 0 bench_inv wn=4 wp=8
cwire_wlen WLEN 0 25f
vfast FAST_SRC 0 0
rfast FAST_SRC FAST 100
vwe WE_SRC 0 {vdd}
rwe WE_SRC WE 100
vd0 D0_SRC 0 0
rd0 D0_SRC D0 100
vclamp CLAMP 0 0
cwire_stop STOP 0 10f  $ to the wordline drivers and the done stage

* WORDLINE DRIVERS
xwldrv 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDDP FAST WLEN STOP CLAMP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RWLF VDDP 0 haust_wldrv

* COLUMN 0
* Row 15 holds a 1 and is written to 0. Every other row holds a 0.
xcell0 BL0 BLB0 WL0 VDD 0 haust_bitcell
xcell1 BL0 BLB0 WL1 VDD 0 haust_bitcell
xcell2 BL0 BLB0 WL2 VDD 0 haust_bitcell
xcell3 BL0 BLB0 WL3 VDD 0 haust_bitcell
xcell4 BL0 BLB0 WL4 VDD 0 haust_bitcell
xcell5 BL0 BLB0 WL5 VDD 0 haust_bitcell
xcell6 BL0 BLB0 WL6 VDD 0 haust_bitcell
xcell7 BL0 BLB0 WL7 VDD 0 haust_bitcell
xcell8 BL0 BLB0 WL8 VDD 0 haust_bitcell
xcell9 BL0 BLB0 WL9 VDD 0 haust_bitcell
xcell10 BL0 BLB0 WL10 VDD 0 haust_bitcell
xcell11 BL0 BLB0 WL11 VDD 0 haust_bitcell
xcell12 BL0 BLB0 WL12 VDD 0 haust_bitcell
xcell13 BL0 BLB0 WL13 VDD 0 haust_bitcell
xcell14 BL0 BLB0 WL14 VDD 0 haust_bitcell
xcell15 BL0 BLB0 WL15 VDD 0 haust_bitcell
.ic v(xcell0.Q)=0 v(xcell1.Q)=0 v(xcell2.Q)=0 v(xcell3.Q)=0 v(xcell4.Q)=0 v(xcell5.Q)=0
+ v(xcell6.Q)=0 v(xcell7.Q)=0 v(xcell8.Q)=0 v(xcell9.Q)=0 v(xcell10.Q)=0 v(xcell11.Q)=0
+ v(xcell12.Q)=0 v(xcell13.Q)=0 v(xcell14.Q)=0 v(xcell15.Q)={vdd}
+ v(xcell0.QB)={vdd} v(xcell1.QB)={vdd} v(xcell2.QB)={vdd} v(xcell3.QB)={vdd} v(xcell4.QB)={vdd}
+ v(xcell5.QB)={vdd} v(xcell6.QB)={vdd} v(xcell7.QB)={vdd} v(xcell8.QB)={vdd} v(xcell9.QB)={vdd}
+ v(xcell10.QB)={vdd} v(xcell11.QB)={vdd} v(xcell12.QB)={vdd} v(xcell13.QB)={vdd} v(xcell14.QB)={vdd}
+ v(xcell15.QB)=0

* ARRAY LOADS
* Column 0 carries its bitline wire. WL15 carries its wire and the 15 other cells of the row,
* whose bitlines are held at VDDP. WL15 carries its wire and the
* access gates of the 15 cells of the row that are not simulated.
cwire_bl0 BL0 0 8f  $ as in haust_array
cwire_blb0 BLB0 0 8f  $ as in haust_array
cwire_wl15 WL15 0 10f  $ as in haust_array
xrow15_1 VDDP VDDP WL15 VDD 0 haust_bitcell
xrow15_2 VDDP VDDP WL15 VDD 0 haust_bitcell
xrow15_3 VDDP VDDP WL15 VDD 0 haust_bitcell
xrow15_4 VDDP VDDP WL15 VDD 0 haust_bitcell
xrow15_5 VDDP VDDP WL15 VDD 0 haust_bitcell
xrow15_6 VDDP VDDP WL15 VDD 0 haust_bitcell
xrow15_7 VDDP VDDP WL15 VDD 0 haust_bitcell
xrow15_8 VDDP VDDP WL15 VDD 0 haust_bitcell
xrow15_9 VDDP VDDP WL15 VDD 0 haust_bitcell
xrow15_10 VDDP VDDP WL15 VDD 0 haust_bitcell
xrow15_11 VDDP VDDP WL15 VDD 0 haust_bitcell
xrow15_12 VDDP VDDP WL15 VDD 0 haust_bitcell
xrow15_13 VDDP VDDP WL15 VDD 0 haust_bitcell
xrow15_14 VDDP VDDP WL15 VDD 0 haust_bitcell
xrow15_15 VDDP VDDP WL15 VDD 0 haust_bitcell

* WRITE DRIVERS
* Column 0 writes D0, the other columns have no cells and write 0.
xwdrv D0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WE WLEN BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5
+ BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ VDDP 0 haust_wdrv

* PRECHARGE AND CORE
* Columns 1 to 15 have no cells. Their precharge holds them at VDDP.
xpre BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9
+ BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WLEN VDDP 0 haust_precharge
xcore BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9
+ BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 RWL RWLF WLEN WE
+ SAO0 SAO1 SAO2 SAO3 SAO4 SAO5 SAO6 SAO7 SAO8 SAO9 SAO10 SAO11 SAO12 SAO13 SAO14 SAO15
+ SAOB0 SAOB1 SAOB2 SAOB3 SAOB4 SAOB5 SAOB6 SAOB7 SAOB8 SAOB9 SAOB10 SAOB11 SAOB12 SAOB13 SAOB14 SAOB15
+ STOP VDDP VDD 0 haust_core

.save v(WLEN) v(WL15) v(BL0) v(BLB0) v(xcell15.Q) v(xcell15.QB)
.tran 0.01n 6n

.control
run
set wr_singlescale
set wr_vecnames
wrdata wmargin.dat v(WLEN) v(WL15) v(BL0) v(BLB0) v(xcell15.Q) v(xcell15.QB)
.endc
.end
