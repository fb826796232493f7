HAUST CLK raised straight from DONE by a registered host
.include cells/haust.spice
.include build/host_cells.spice
.include benches/stim/state.inc
.include benches/stim/handshake.inc
* The operating point starts with gmin stepping, as in benches/macro.inc.
.option noopiter
.param spd=1

* SUPPLIES AND MODE
vdd VDD 0 {vdd}
vddc VDDC 0 {vdd}
vhost VHOST 0 {vdd}
vspd SPD_host 0 {spd*vdd}
rspd SPD_host SPD 100

* HOST
* CLK follows DONE through one gate, and the host's registers take their next value on that
* CLK, as a host that starts each access the moment the macro is ready would. FIRST gives the
* first CLK after PD, which DONE cannot give because it stays low until that access completes.
xclock DONE FIRST 0 0 VHOST VHOST CLK sky130_fd_sc_hd__or2_2
xregister_we CLK WE_NEXT 0 0 VHOST VHOST WE sky130_fd_sc_hd__dfxtp_1
xregister_a0 CLK A0_NEXT 0 0 VHOST VHOST A0 sky130_fd_sc_hd__dfxtp_1
xregister_polarity CLK POLARITY_NEXT 0 0 VHOST VHOST POLARITY sky130_fd_sc_hd__dfxtp_1
xpolarity POLARITY 0 0 VHOST VHOST POLARITY_N sky130_fd_sc_hd__inv_1
.ic v(xregister_we.a_1059_315#)={vdd} v(xregister_we.a_891_413#)=0
.ic v(xregister_a0.a_1059_315#)={vdd} v(xregister_a0.a_891_413#)=0
.ic v(xregister_polarity.a_1059_315#)={vdd} v(xregister_polarity.a_891_413#)=0

* MACRO
xmacro CLK A0 0 0 0 POLARITY POLARITY_N POLARITY POLARITY_N POLARITY POLARITY_N POLARITY POLARITY_N POLARITY POLARITY_N POLARITY POLARITY_N POLARITY POLARITY_N POLARITY POLARITY_N WE SPD PD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 DONE VDD VDDC 0 haust
cq0 Q0 0 10f
cq1 Q1 0 10f
cq2 Q2 0 10f
cq3 Q3 0 10f
cq4 Q4 0 10f
cq5 Q5 0 10f
cq6 Q6 0 10f
cq7 Q7 0 10f
cq8 Q8 0 10f
cq9 Q9 0 10f
cq10 Q10 0 10f
cq11 Q11 0 10f
cq12 Q12 0 10f
cq13 Q13 0 10f
cq14 Q14 0 10f
cq15 Q15 0 10f

.save v(CLK) v(PD) v(DONE) v(WE) v(A0) v(POLARITY) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
.tran 0.05n {t_stop}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata handshake.dat v(CLK) v(PD) v(DONE) v(WE) v(A0) v(POLARITY) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
.endc
.end
