HAUST words with runs of equal bits, written over 0x0000, 0xFFFF and their inverse, and read back
.include cells/haust.spice
.include benches/stim/wpattern.inc
.include benches/macro.inc
.param spd=1
.save v(CLK) v(PD) v(DONE) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) 
.tran 0.2n {t_stop}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wpattern.dat v(CLK) v(PD) v(DONE) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) 
.endc
.end
