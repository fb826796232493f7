HAUST output latches: SAO to Q and to AGREE, and Q held through PGOOD low
.include cells/haust_outlatch.spice

* BENCH DRIVER
.subckt bench_inv A Y VDD VSS wn=1 wp=2 lp=0.15
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* TIMELINE
* Bit 0 reads a 1, then a 0, then a 1 again. PGOOD then falls, SAOB0 pulses while it is low (as
* the SA outputs may while VDDP is off or ramping), and PGOOD rises again with both SA outputs low.
.param t_one=0.5n t_zero=2.5n t_again=4.5n t_pd=6.5n t_glitch=7.5n t_wake=9.5n t_end=11n w_read=1n

* SUPPLIES
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}

* SA OUTPUTS
* Each SA output is the SA's own output inverter (0.84/0.84 um), here fed from a 100 ps edge
* through 100 ohm, with an estimated 20 um of wire to the latch. The inverter input is the
* complement of the output it drives.
vsao SAO_SRC 0 pwl(0 {vdd} {t_one} {vdd} {t_one+100p} 0 {t_one+w_read} 0 {t_one+w_read+100p} {vdd}
+ {t_again} {vdd} {t_again+100p} 0 {t_again+w_read} 0 {t_again+w_read+100p} {vdd})
rsao SAO_SRC SAO_IN 100
xsa0 SAO_IN SAO0 VDDP 0 bench_inv wn=0.84 wp=0.84
vsaob SAOB_SRC 0 pwl(0 {vdd} {t_zero} {vdd} {t_zero+100p} 0 {t_zero+w_read} 0 {t_zero+w_read+100p} {vdd}
+ {t_glitch} {vdd} {t_glitch+100p} 0 {t_glitch+w_read} 0 {t_glitch+w_read+100p} {vdd})
rsaob SAOB_SRC SAOB_IN 100
xsab0 SAOB_IN SAOB0 VDDP 0 bench_inv wn=0.84 wp=0.84
vidle SA_IDLE_SRC 0 {vdd}
ridle SA_IDLE_SRC SA_IDLE 100
xsa1 SA_IDLE SAO1 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab1 SA_IDLE SAOB1 VDDP 0 bench_inv wn=0.84 wp=0.84
xsa2 SA_IDLE SAO2 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab2 SA_IDLE SAOB2 VDDP 0 bench_inv wn=0.84 wp=0.84
xsa3 SA_IDLE SAO3 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab3 SA_IDLE SAOB3 VDDP 0 bench_inv wn=0.84 wp=0.84
xsa4 SA_IDLE SAO4 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab4 SA_IDLE SAOB4 VDDP 0 bench_inv wn=0.84 wp=0.84
xsa5 SA_IDLE SAO5 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab5 SA_IDLE SAOB5 VDDP 0 bench_inv wn=0.84 wp=0.84
xsa6 SA_IDLE SAO6 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab6 SA_IDLE SAOB6 VDDP 0 bench_inv wn=0.84 wp=0.84
xsa7 SA_IDLE SAO7 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab7 SA_IDLE SAOB7 VDDP 0 bench_inv wn=0.84 wp=0.84
xsa8 SA_IDLE SAO8 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab8 SA_IDLE SAOB8 VDDP 0 bench_inv wn=0.84 wp=0.84
xsa9 SA_IDLE SAO9 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab9 SA_IDLE SAOB9 VDDP 0 bench_inv wn=0.84 wp=0.84
xsa10 SA_IDLE SAO10 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab10 SA_IDLE SAOB10 VDDP 0 bench_inv wn=0.84 wp=0.84
xsa11 SA_IDLE SAO11 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab11 SA_IDLE SAOB11 VDDP 0 bench_inv wn=0.84 wp=0.84
xsa12 SA_IDLE SAO12 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab12 SA_IDLE SAOB12 VDDP 0 bench_inv wn=0.84 wp=0.84
xsa13 SA_IDLE SAO13 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab13 SA_IDLE SAOB13 VDDP 0 bench_inv wn=0.84 wp=0.84
xsa14 SA_IDLE SAO14 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab14 SA_IDLE SAOB14 VDDP 0 bench_inv wn=0.84 wp=0.84
xsa15 SA_IDLE SAO15 VDDP 0 bench_inv wn=0.84 wp=0.84
xsab15 SA_IDLE SAOB15 VDDP 0 bench_inv wn=0.84 wp=0.84
cwire_sao0 SAO0 0 4f
cwire_saob0 SAOB0 0 4f
cwire_sao1 SAO1 0 4f
cwire_saob1 SAOB1 0 4f
cwire_sao2 SAO2 0 4f
cwire_saob2 SAOB2 0 4f
cwire_sao3 SAO3 0 4f
cwire_saob3 SAOB3 0 4f
cwire_sao4 SAO4 0 4f
cwire_saob4 SAOB4 0 4f
cwire_sao5 SAO5 0 4f
cwire_saob5 SAOB5 0 4f
cwire_sao6 SAO6 0 4f
cwire_saob6 SAOB6 0 4f
cwire_sao7 SAO7 0 4f
cwire_saob7 SAOB7 0 4f
cwire_sao8 SAO8 0 4f
cwire_saob8 SAOB8 0 4f
cwire_sao9 SAO9 0 4f
cwire_saob9 SAOB9 0 4f
cwire_sao10 SAO10 0 4f
cwire_saob10 SAOB10 0 4f
cwire_sao11 SAO11 0 4f
cwire_saob11 SAOB11 0 4f
cwire_sao12 SAO12 0 4f
cwire_saob12 SAOB12 0 4f
cwire_sao13 SAO13 0 4f
cwire_saob13 SAOB13 0 4f
cwire_sao14 SAO14 0 4f
cwire_saob14 SAOB14 0 4f
cwire_sao15 SAO15 0 4f
cwire_saob15 SAOB15 0 4f

* PGOOD
vpgood PGOOD_SRC 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+100p} 0 {t_wake} 0 {t_wake+100p} {vdd})
rpgood PGOOD_SRC PGOOD 100

* LATCHES AND LOADS
* Each AGREE drives one input of a NAND4 of the done stage (1.5 um nfet, 0.42 um pfet).
xlatch SAO0 SAO1 SAO2 SAO3 SAO4 SAO5 SAO6 SAO7 SAO8 SAO9 SAO10 SAO11 SAO12 SAO13 SAO14 SAO15
+ SAOB0 SAOB1 SAOB2 SAOB3 SAOB4 SAOB5 SAOB6 SAOB7 SAOB8 SAOB9 SAOB10 SAOB11 SAOB12 SAOB13 SAOB14 SAOB15 PGOOD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ AGREE0 AGREE1 AGREE2 AGREE3 AGREE4 AGREE5 AGREE6 AGREE7 AGREE8 AGREE9 AGREE10 AGREE11 AGREE12 AGREE13 AGREE14 AGREE15 VDD 0 haust_outlatch
cq0 Q0 0 10f
xagree_load0 AGREE0 AGREE_LOAD0 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq1 Q1 0 10f
xagree_load1 AGREE1 AGREE_LOAD1 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq2 Q2 0 10f
xagree_load2 AGREE2 AGREE_LOAD2 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq3 Q3 0 10f
xagree_load3 AGREE3 AGREE_LOAD3 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq4 Q4 0 10f
xagree_load4 AGREE4 AGREE_LOAD4 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq5 Q5 0 10f
xagree_load5 AGREE5 AGREE_LOAD5 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq6 Q6 0 10f
xagree_load6 AGREE6 AGREE_LOAD6 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq7 Q7 0 10f
xagree_load7 AGREE7 AGREE_LOAD7 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq8 Q8 0 10f
xagree_load8 AGREE8 AGREE_LOAD8 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq9 Q9 0 10f
xagree_load9 AGREE9 AGREE_LOAD9 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq10 Q10 0 10f
xagree_load10 AGREE10 AGREE_LOAD10 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq11 Q11 0 10f
xagree_load11 AGREE11 AGREE_LOAD11 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq12 Q12 0 10f
xagree_load12 AGREE12 AGREE_LOAD12 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq13 Q13 0 10f
xagree_load13 AGREE13 AGREE_LOAD13 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq14 Q14 0 10f
xagree_load14 AGREE14 AGREE_LOAD14 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
cq15 Q15 0 10f
xagree_load15 AGREE15 AGREE_LOAD15 VDD 0 bench_inv wn=1.5 wp=0.42 lp=0.18
.ic v(xlatch.xbit0.QL)=0 v(xlatch.xbit0.QB)={vdd} v(Q0)=0 v(xlatch.xbit1.QL)=0 v(xlatch.xbit1.QB)={vdd} v(Q1)=0 v(xlatch.xbit2.QL)=0 v(xlatch.xbit2.QB)={vdd} v(Q2)=0
+ v(xlatch.xbit3.QL)=0 v(xlatch.xbit3.QB)={vdd} v(Q3)=0 v(xlatch.xbit4.QL)=0 v(xlatch.xbit4.QB)={vdd} v(Q4)=0 v(xlatch.xbit5.QL)=0 v(xlatch.xbit5.QB)={vdd} v(Q5)=0
+ v(xlatch.xbit6.QL)=0 v(xlatch.xbit6.QB)={vdd} v(Q6)=0 v(xlatch.xbit7.QL)=0 v(xlatch.xbit7.QB)={vdd} v(Q7)=0 v(xlatch.xbit8.QL)=0 v(xlatch.xbit8.QB)={vdd} v(Q8)=0
+ v(xlatch.xbit9.QL)=0 v(xlatch.xbit9.QB)={vdd} v(Q9)=0 v(xlatch.xbit10.QL)=0 v(xlatch.xbit10.QB)={vdd} v(Q10)=0 v(xlatch.xbit11.QL)=0 v(xlatch.xbit11.QB)={vdd} v(Q11)=0
+ v(xlatch.xbit12.QL)=0 v(xlatch.xbit12.QB)={vdd} v(Q12)=0 v(xlatch.xbit13.QL)=0 v(xlatch.xbit13.QB)={vdd} v(Q13)=0 v(xlatch.xbit14.QL)=0 v(xlatch.xbit14.QB)={vdd} v(Q14)=0
+ v(xlatch.xbit15.QL)=0 v(xlatch.xbit15.QB)={vdd} v(Q15)=0

.save v(SAO0) v(SAOB0) v(PGOOD) v(Q0) v(AGREE0)
.tran 5p {t_end} 0 10p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata outlatch.dat v(SAO0) v(SAOB0) v(PGOOD) v(Q0) v(AGREE0)
.endc
.end
