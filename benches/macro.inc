* OPERATING POINT
* At this size the plain Newton start of the operating point fails after its 100 iterations and
* ngspice falls back to gmin stepping; starting with gmin stepping reaches the same point without
* the failed iterations.
.option noopiter

* SUPPLIES AND MODE
vdd VDD 0 {vdd}
vddc VDDC 0 {vdd}
vspd SPD_host 0 {spd*vdd}
rspd SPD_host SPD 100

* MACRO
* Latches and cells start from a set state, never from the operating point: the output latches and
* the controller's (in its netlist) from .ic, the array's cells from a conductance to 0 V that only the
* operating point and the first 20 ps see (why, in meas/stimulus.py).
.include benches/stim/state.inc
xmacro CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE SPD PD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 DONE VDD VDDC 0 haust

* OUTPUT LOADS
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
cdone DONE 0 10f
