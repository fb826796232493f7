HAUST sense path: RBL trip to the last Q 50%, a read of a word of ones and then of zeros
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/haust_pwr.spice
.include cells/haust_ctlbuf.spice
.include cells/haust_wldrv.spice
.include cells/haust_precharge.spice
.include cells/haust_wdrv.spice
.include cells/haust_outlatch.spice
.include cells/haust_done.spice
.include benches/model/array.inc

* TIMELINE
* WLEN rises for a read of row 15 (0xFFFF) with every Q at 0, and again for a read of row 0 (0x0000).
* The row select moves while WLEN is low, as the decoder's does.
.param t_read1=1n t_close1=5n t_select=6n t_read2=9n t_close2=13n t_end=13.5n

* SUPPLIES
vdd VDD 0 {vdd}

* POWER BLOCK
* Starts powered up: main header on, detector tripped, clamps off.
vpd PD_SRC 0 0
rpd PD_SRC PD 100
xpwr PD VDDP PGOOD CLAMP VDD 0 haust_pwr
.ic v(VDDP)={vdd} v(PGOOD)={vdd} v(CLAMP)=0 v(xpwr.HG)=0 v(xpwr.HGB)={vdd} v(xpwr.GOOD)={vdd}
+ v(xpwr.DETB)=0 v(xpwr.RAMP)=0 v(xpwr.RG)={vdd} v(xpwr.PDB)={vdd} v(xpwr.PDD)=0

* CONTROLLER OUTPUTS
* 100 ps edges through 100 ohm into the controller's VDDP buffers, as its gates would drive them.
* READY stays low, as it does through an access.
vwlen WLEN_SRC 0 pwl(0 0 {t_read1} 0 {t_read1+100p} {vdd} {t_close1} {vdd} {t_close1+100p} 0
+ {t_read2} 0 {t_read2+100p} {vdd} {t_close2} {vdd} {t_close2+100p} 0)
rwlen WLEN_SRC WLEN_CTRL 100
vfast FAST_SRC 0 {spd*vdd}
rfast FAST_SRC FAST_CTRL 100
vlow LOW_SRC 0 0
rwel LOW_SRC WEL_CTRL 100
ral LOW_SRC AL_CTRL 100
rdl LOW_SRC DL_CTRL 100
rready LOW_SRC READY 100
xctlbuf WLEN_CTRL AL_CTRL AL_CTRL AL_CTRL AL_CTRL WEL_CTRL FAST_CTRL DL_CTRL DL_CTRL DL_CTRL DL_CTRL
+ DL_CTRL DL_CTRL DL_CTRL DL_CTRL DL_CTRL DL_CTRL DL_CTRL DL_CTRL DL_CTRL DL_CTRL DL_CTRL DL_CTRL
+ WLEN AL0 AL1 AL2 AL3 WEL FAST DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ VDDP 0 haust_ctlbuf

* ROW SELECT
vsel15 SEL15_SRC 0 pwl(0 {vdd} {t_select} {vdd} {t_select+100p} 0)
rsel15 SEL15_SRC DEC15 100
vsel0 SEL0_SRC 0 pwl(0 0 {t_select} 0 {t_select+100p} {vdd})
rsel0 SEL0_SRC DEC0 100
xwl DEC0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 DEC15 FAST WLEN STOP CLAMP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RWLF VDDP 0 haust_wldrv

* COLUMNS AND CORE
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

* OUTPUTS
xout SAO0 SAO1 SAO2 SAO3 SAO4 SAO5 SAO6 SAO7 SAO8 SAO9 SAO10 SAO11 SAO12 SAO13 SAO14 SAO15
+ SAOB0 SAOB1 SAOB2 SAOB3 SAOB4 SAOB5 SAOB6 SAOB7 SAOB8 SAOB9 SAOB10 SAOB11 SAOB12 SAOB13 SAOB14 SAOB15
+ PGOOD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ AGREE0 AGREE1 AGREE2 AGREE3 AGREE4 AGREE5 AGREE6 AGREE7 AGREE8 AGREE9 AGREE10 AGREE11 AGREE12 AGREE13
+ AGREE14 AGREE15 VDD 0 haust_outlatch
xdone AGREE0 AGREE1 AGREE2 AGREE3 AGREE4 AGREE5 AGREE6 AGREE7 AGREE8 AGREE9 AGREE10 AGREE11 AGREE12
+ AGREE13 AGREE14 AGREE15 STOP WEL READY PGOOD DONE_EV DONE VDD 0 haust_done
.ic v(xout.xbit0.QL)=0 v(xout.xbit0.QB)={vdd} v(xout.xbit1.QL)=0 v(xout.xbit1.QB)={vdd}
+ v(xout.xbit2.QL)=0 v(xout.xbit2.QB)={vdd} v(xout.xbit3.QL)=0 v(xout.xbit3.QB)={vdd}
+ v(xout.xbit4.QL)=0 v(xout.xbit4.QB)={vdd} v(xout.xbit5.QL)=0 v(xout.xbit5.QB)={vdd}
+ v(xout.xbit6.QL)=0 v(xout.xbit6.QB)={vdd} v(xout.xbit7.QL)=0 v(xout.xbit7.QB)={vdd}
+ v(xout.xbit8.QL)=0 v(xout.xbit8.QB)={vdd} v(xout.xbit9.QL)=0 v(xout.xbit9.QB)={vdd}
+ v(xout.xbit10.QL)=0 v(xout.xbit10.QB)={vdd} v(xout.xbit11.QL)=0 v(xout.xbit11.QB)={vdd}
+ v(xout.xbit12.QL)=0 v(xout.xbit12.QB)={vdd} v(xout.xbit13.QL)=0 v(xout.xbit13.QB)={vdd}
+ v(xout.xbit14.QL)=0 v(xout.xbit14.QB)={vdd} v(xout.xbit15.QL)=0 v(xout.xbit15.QB)={vdd}

* LOADS
* Wire estimates as haust.spice, 10 fF on each Q and on DONE as the macro's deck puts there, and the
* controller's DONE_EV and PGOOD gates.
cwire_wlen WLEN 0 25f
cwire_wel WEL 0 15f
cwire_stop STOP 0 10f
cwire_done_ev DONE_EV 0 8f
cwire_pgood PGOOD 0 10f
cwire_fast FAST 0 5f
cgate_done_ev DONE_EV 0 6f  $ four gate inputs of the controller
cgate_pgood PGOOD 0 3f  $ two gate inputs of the controller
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

.save v(WLEN) v(WL0) v(WL15) v(RWL) v(xcore.rbl) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8)
+ v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
.tran 10p {t_end}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata sense.dat v(WLEN) v(WL0) v(WL15) v(RWL) v(xcore.rbl) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6)
+ v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
.endc
.end
