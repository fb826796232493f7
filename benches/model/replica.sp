HAUST replica column: cell current, RBL capacitance and the detector's trip, with RBL held by a ramp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/haust_wldrv.spice
.include cells/haust_bitcell.spice

* BENCH GATE
.subckt bench_inv A Y VDD VSS wn=1 wp=2
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* TIMELINE
* rwlf raises RWLF as well. The first run ramps RBL over 2 ns in the speed of the run, the other two
* over 2 us with RWLF up and down (.control below).
.param rwlf={spd} t_fall=2n
.param t_wlen=1n t_ramp=3n

* SUPPLIES
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}

* WORDLINES
* WLEN from 100 ps edges through two inverters drives both replica wordline drivers and one data
* row's driver into its 16 cells, whose WL 50% is where the model's t_wl ends. STOP stays low at
* the drivers, so RWL stays up after the trip.
vwlen START_SRC 0 pwl(0 0 {t_wlen} 0 {t_wlen+100p} {vdd})
rwlen START_SRC START 100
xwlenb START WLENB VDDP 0 bench_inv wn=1 wp=2
xwlen WLENB WLEN VDDP 0 bench_inv wn=4 wp=8
cwire_wlen WLEN 0 25f  $ as haust.spice
vfast FAST_SRC 0 {rwlf*vdd}
rfast FAST_SRC FAST 100
vlow LOW_SRC 0 0
rstop LOW_SRC STOP_ROWS 100
rclamp LOW_SRC CLAMP 100
xrwl VDDP WLEN STOP_ROWS CLAMP RWL VDDP 0 haust_wlrow_replica
xrwlf FAST WLEN STOP_ROWS CLAMP RWLF VDDP 0 haust_wlrow_replica
xwl VDDP WLEN STOP_ROWS CLAMP WL VDDP 0 haust_wlrow
cwire_wl WL 0 10f  $ as haust_array
xrow0 VDDP VDDP WL VDD 0 haust_bitcell
xrow1 VDDP VDDP WL VDD 0 haust_bitcell
xrow2 VDDP VDDP WL VDD 0 haust_bitcell
xrow3 VDDP VDDP WL VDD 0 haust_bitcell
xrow4 VDDP VDDP WL VDD 0 haust_bitcell
xrow5 VDDP VDDP WL VDD 0 haust_bitcell
xrow6 VDDP VDDP WL VDD 0 haust_bitcell
xrow7 VDDP VDDP WL VDD 0 haust_bitcell
xrow8 VDDP VDDP WL VDD 0 haust_bitcell
xrow9 VDDP VDDP WL VDD 0 haust_bitcell
xrow10 VDDP VDDP WL VDD 0 haust_bitcell
xrow11 VDDP VDDP WL VDD 0 haust_bitcell
xrow12 VDDP VDDP WL VDD 0 haust_bitcell
xrow13 VDDP VDDP WL VDD 0 haust_bitcell
xrow14 VDDP VDDP WL VDD 0 haust_bitcell
xrow15 VDDP VDDP WL VDD 0 haust_bitcell
.ic v(xrow0.Q)=0 v(xrow1.Q)=0 v(xrow2.Q)=0 v(xrow3.Q)=0 v(xrow4.Q)=0 v(xrow5.Q)=0 v(xrow6.Q)=0 v(xrow7.Q)=0
+ v(xrow8.Q)=0 v(xrow9.Q)=0 v(xrow10.Q)=0 v(xrow11.Q)=0 v(xrow12.Q)=0 v(xrow13.Q)=0 v(xrow14.Q)=0 v(xrow15.Q)=0

* CORE
* A read: the SA inputs sit on VDDP, as precharged bitlines do.
rwe LOW_SRC WE 100
cwire_stop STOP 0 10f  $ as haust.spice
xcore VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP
+ VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP RWL RWLF WLEN WE
+ SAO0 SAO1 SAO2 SAO3 SAO4 SAO5 SAO6 SAO7 SAO8 SAO9 SAO10 SAO11 SAO12 SAO13 SAO14 SAO15
+ SAOB0 SAOB1 SAOB2 SAOB3 SAOB4 SAOB5 SAOB6 SAOB7 SAOB8 SAOB9 SAOB10 SAOB11 SAOB12 SAOB13 SAOB14 SAOB15
+ STOP VDDP VDD 0 haust_core

* RBL FORCE
* The source sits on the core's own RBL net: ngspice joins a top-level node of that name to it. It
* holds RBL at VDD through the precharge release and the wordline edge, then ramps it to ground.
vforce xcore.rbl 0 pwl(0 {vdd} {t_ramp} {vdd} {t_ramp+t_fall} 0)

.save v(WL) v(xcore.rbl) v(xcore.deta) i(vforce)
.tran 2p 5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata replica_ramp.dat v(WL) v(xcore.rbl) v(xcore.deta) i(vforce)
alterparam rwlf=1
alterparam t_fall=2u
reset
tran 1n 2003n 0 1n
wrdata replica_all.dat v(WL) v(xcore.rbl) v(xcore.deta) i(vforce)
alterparam rwlf=0
reset
tran 1n 2003n 0 1n
wrdata replica_safe.dat v(WL) v(xcore.rbl) v(xcore.deta) i(vforce)
.endc
.end
