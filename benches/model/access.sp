HAUST access compared with the model: two writes, then reads of 0xFFFF and 0x0000 in turn
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/haust.spice
.include benches/model/access.inc
.include benches/macro.inc

.save v(CLK) v(PD) v(DONE) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12)
+ v(Q13) v(Q14) v(Q15) v(xmacro.WL0) v(xmacro.WL15) v(xmacro.xcore.rbl)
.tran 0.05n {t_stop}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata access.dat v(CLK) v(PD) v(DONE) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10)
+ v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(xmacro.WL0) v(xmacro.WL15) v(xmacro.xcore.rbl)
.endc
.end
