HAUST controller alone, first CLK after PD swept across the PGOOD rise
.include build/haust_ctrl.spice
.include build/host_cells.spice
.include cells/haust_ctlbuf.spice
.include benches/stim/ctrlwake.inc

* SUPPLIES
* VDDP is held up here: the bench times the controller, and its buffers only load it.
vdd VDD 0 {vdd}
vddc VDDC 0 {vdd}
vddp VDDP 0 {vdd}
vspd SPD_host 0 {vdd}
rspd SPD_host SPD 100

* INPUT WIRES
cin_clk CLK 0 2f
cin_pd PD 0 2f
cin_a0 A0 0 2f
cin_a1 A1 0 2f
cin_a2 A2 0 2f
cin_a3 A3 0 2f
cin_we WE 0 2f
cin_spd SPD 0 2f
cin_d0 D0 0 2f
cin_d1 D1 0 2f
cin_d2 D2 0 2f
cin_d3 D3 0 2f
cin_d4 D4 0 2f
cin_d5 D5 0 2f
cin_d6 D6 0 2f
cin_d7 D7 0 2f
cin_d8 D8 0 2f
cin_d9 D9 0 2f
cin_d10 D10 0 2f
cin_d11 D11 0 2f
cin_d12 D12 0 2f
cin_d13 D13 0 2f
cin_d14 D14 0 2f
cin_d15 D15 0 2f

* CONTROLLER
xctrl CLK PD A0 A1 A2 A3 WE SPD D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DONE_EV PGOOD WLEN_CTRL AL0_CTRL AL1_CTRL AL2_CTRL AL3_CTRL WEL_CTRL FAST_CTRL DL0_CTRL DL1_CTRL DL2_CTRL DL3_CTRL DL4_CTRL DL5_CTRL DL6_CTRL DL7_CTRL DL8_CTRL DL9_CTRL DL10_CTRL DL11_CTRL DL12_CTRL DL13_CTRL DL14_CTRL DL15_CTRL READY VDDC 0 haust_ctrl
xctlbuf WLEN_CTRL AL0_CTRL AL1_CTRL AL2_CTRL AL3_CTRL WEL_CTRL FAST_CTRL DL0_CTRL DL1_CTRL DL2_CTRL DL3_CTRL DL4_CTRL DL5_CTRL DL6_CTRL DL7_CTRL DL8_CTRL DL9_CTRL DL10_CTRL DL11_CTRL DL12_CTRL DL13_CTRL DL14_CTRL DL15_CTRL WLEN AL0 AL1 AL2 AL3 WEL FAST DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 VDDP 0 haust_ctlbuf

* MACRO LOADS
* Wire estimates of the macro, and the gates on each line at about 1.5 fF per um of width.
cwlen WLEN 0 135f  $ 25 fF of wire and 73 um of gate
cwel WEL 0 36f  $ 15 fF of wire and 14 um of gate
cfast FAST 0 9f
cal0 AL0 0 9f
cal1 AL1 0 9f
cal2 AL2 0 9f
cal3 AL3 0 9f
cdl0 DL0 0 9f
cdl1 DL1 0 9f
cdl2 DL2 0 9f
cdl3 DL3 0 9f
cdl4 DL4 0 9f
cdl5 DL5 0 9f
cdl6 DL6 0 9f
cdl7 DL7 0 9f
cdl8 DL8 0 9f
cdl9 DL9 0 9f
cdl10 DL10 0 9f
cdl11 DL11 0 9f
cdl12 DL12 0 9f
cdl13 DL13 0 9f
cdl14 DL14 0 9f
cdl15 DL15 0 9f
cready READY 0 5f
xready READY 0 0 VDD VDD READYB sky130_fd_sc_hd__inv_1  $ the done stage's input

* PGOOD
xpgood PGOOD_IN 0 0 VDD VDD PGOOD sky130_fd_sc_hd__buf_2
cpgood PGOOD 0 100f  $ wire and the output latches' 59 um of gate

* MACRO MODEL
* Not the macro: a chain of kit buffers, each loaded with 20 fF, stands in for the access, so that
* the done event rises some nanoseconds after WLEN and falls the same time after WLEN falls. The
* controller is under test. The kit's delay cells are not used, because the model of one of
* their long pfets has a negative Dsub and Pclm at ss, which stopped ngspice at some CLK edges.
xmodel0 WLEN 0 0 VDD VDD MODEL0 sky130_fd_sc_hd__buf_1
cmodel0 MODEL0 0 20f
xmodel1 MODEL0 0 0 VDD VDD MODEL1 sky130_fd_sc_hd__buf_1
cmodel1 MODEL1 0 20f
xmodel2 MODEL1 0 0 VDD VDD MODEL2 sky130_fd_sc_hd__buf_1
cmodel2 MODEL2 0 20f
xmodel3 MODEL2 0 0 VDD VDD MODEL3 sky130_fd_sc_hd__buf_1
cmodel3 MODEL3 0 20f
xmodel4 MODEL3 0 0 VDD VDD MODEL4 sky130_fd_sc_hd__buf_1
cmodel4 MODEL4 0 20f
xmodel5 MODEL4 0 0 VDD VDD MODEL5 sky130_fd_sc_hd__buf_1
cmodel5 MODEL5 0 20f
xmodel6 MODEL5 0 0 VDD VDD MODEL6 sky130_fd_sc_hd__buf_1
cmodel6 MODEL6 0 20f
xmodel7 MODEL6 0 0 VDD VDD DONE_EV sky130_fd_sc_hd__buf_1
cdone_ev DONE_EV 0 8f

.save v(CLK) v(PD) v(PGOOD) v(WLEN) v(READY) v(DONE_EV) v(xctrl.start) v(xctrl.woken) v(xctrl.low_seen)
* The step may grow to 0.1 ns between edges, where the controller holds its state; the record is
* written on the 20 ps grid below.
.tran 0.02n {t_stop} 0 0.1n

.control
run
* ngspice repeats time points at some breakpoints of this long record, so it is written on the
* uniform 20 ps grid of the transient step instead.
linearize v(CLK) v(PD) v(PGOOD) v(WLEN) v(READY) v(DONE_EV) v(xctrl.start) v(xctrl.woken) v(xctrl.low_seen)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata ctrlwake.dat v(CLK) v(PD) v(PGOOD) v(WLEN) v(READY) v(DONE_EV) v(xctrl.start) v(xctrl.woken) v(xctrl.low_seen)
.endc
.end
