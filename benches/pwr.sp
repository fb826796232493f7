HAUST power block: PD entry, VDDP discharge and wake-up into the periphery's own load
.include cells/haust_pwr.spice
.include cells/haust_ctlbuf.spice
.include cells/haust_rowdec.spice
.include cells/haust_wldrv.spice
.include cells/haust_precharge.spice
.include cells/haust_wdrv.spice
.include cells/haust_core.spice
.include cells/haust_outlatch.spice
.include cells/haust_bitcell.spice

* BENCH DRIVER
.subckt bench_inv A Y VDD VSS wn=1 wp=2
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* TIMELINE
* Powered and idle, then PD long enough for VDDP to empty, the wake-up, and one write of row 0
* whose precharge restore shows the droop of VDDP.
.param t_pd=1n t_wake=16n t_write=28n t_end=33n

* SUPPLY
vdd VDD 0 {vdd}

* POWER BLOCK
* Starts powered up: main header on, detector tripped, clamps off. vvddp_meter reads the charge
* that the periphery draws through VDDP.
vpd PD_SRC 0 pwl(0 0 {t_pd} 0 {t_pd+100p} {vdd} {t_wake} {vdd} {t_wake+100p} 0)
rpd PD_SRC PD 100
xpwr PD VDDP PGOOD CLAMP VDD 0 haust_pwr
vvddp_meter VDDP VDDP_LOAD 0
.ic v(VDDP)={vdd} v(VDDP_LOAD)={vdd} v(PGOOD)={vdd} v(CLAMP)=0 v(xpwr.HG)=0 v(xpwr.HGB)={vdd}
+ v(xpwr.GOOD)={vdd} v(xpwr.DETB)=0 v(xpwr.RAMP)=0 v(xpwr.RG)={vdd} v(xpwr.PDB)={vdd} v(xpwr.PDD)=0

* PERIPHERY ON VDDP
* The blocks of haust.spice on VDDP, idle: the controller holds its outputs low in PD. The array
* stays on VDD, so only its side of each bitline is kept, 11 fF: the 8 fF wire of haust_array and
* 16 access drains of about 0.2 fF. The charge that they draw in the wake-up, over VDD, is printed
* as vddp_load_pf (1.1 to 1.3 pF over the corners).
vctrl CTRL_LOW_SRC 0 0
rctrl CTRL_LOW_SRC CTRL_LOW 100
vwlen_ctrl WLEN_CTRL_SRC 0 pwl(0 0 {t_write} 0 {t_write+100p} {vdd} {t_write+2n} {vdd} {t_write+2.1n} 0)
rwlen_ctrl WLEN_CTRL_SRC WLEN_CTRL 100
vwel_ctrl WEL_CTRL_SRC 0 pwl(0 0 {t_write-0.5n} 0 {t_write-0.4n} {vdd} {t_write+2.5n} {vdd} {t_write+2.6n} 0)
rwel_ctrl WEL_CTRL_SRC WEL_CTRL 100
xctlbuf WLEN_CTRL CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW WEL_CTRL CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW CTRL_LOW
+ WLEN AL0 AL1 AL2 AL3 WEL FAST DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 VDDP_LOAD 0 haust_ctlbuf
xdec AL0 AL1 AL2 AL3 DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14 DEC15 VDDP_LOAD 0 haust_rowdec
xwl DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14 DEC15 FAST WLEN STOP CLAMP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RWLF VDDP_LOAD 0 haust_wldrv
xpre BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WLEN VDDP_LOAD 0 haust_precharge
xwdrv DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 WEL WLEN
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDDP_LOAD 0 haust_wdrv
xcore BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 RWL RWLF WLEN WEL
+ SAO0 SAO1 SAO2 SAO3 SAO4 SAO5 SAO6 SAO7 SAO8 SAO9 SAO10 SAO11 SAO12 SAO13 SAO14 SAO15
+ SAOB0 SAOB1 SAOB2 SAOB3 SAOB4 SAOB5 SAOB6 SAOB7 SAOB8 SAOB9 SAOB10 SAOB11 SAOB12 SAOB13 SAOB14 SAOB15 STOP VDDP_LOAD VDD 0 haust_core
cbl0 BL0 0 11f
cblb0 BLB0 0 11f
cbl1 BL1 0 11f
cblb1 BLB1 0 11f
cbl2 BL2 0 11f
cblb2 BLB2 0 11f
cbl3 BL3 0 11f
cblb3 BLB3 0 11f
cbl4 BL4 0 11f
cblb4 BLB4 0 11f
cbl5 BL5 0 11f
cblb5 BLB5 0 11f
cbl6 BL6 0 11f
cblb6 BLB6 0 11f
cbl7 BL7 0 11f
cblb7 BLB7 0 11f
cbl8 BL8 0 11f
cblb8 BLB8 0 11f
cbl9 BL9 0 11f
cblb9 BLB9 0 11f
cbl10 BL10 0 11f
cblb10 BLB10 0 11f
cbl11 BL11 0 11f
cblb11 BLB11 0 11f
cbl12 BL12 0 11f
cblb12 BLB12 0 11f
cbl13 BL13 0 11f
cblb13 BLB13 0 11f
cbl14 BL14 0 11f
cblb14 BLB14 0 11f
cbl15 BL15 0 11f
cblb15 BLB15 0 11f

* ROW 0
* The cells of the row that the write selects, each holding the 1 that the write replaces, and the
* 48 um wordline wire of haust_array.
xrow0_0 BL0 BLB0 WL0 VDD 0 haust_bitcell
xrow0_1 BL1 BLB1 WL0 VDD 0 haust_bitcell
xrow0_2 BL2 BLB2 WL0 VDD 0 haust_bitcell
xrow0_3 BL3 BLB3 WL0 VDD 0 haust_bitcell
xrow0_4 BL4 BLB4 WL0 VDD 0 haust_bitcell
xrow0_5 BL5 BLB5 WL0 VDD 0 haust_bitcell
xrow0_6 BL6 BLB6 WL0 VDD 0 haust_bitcell
xrow0_7 BL7 BLB7 WL0 VDD 0 haust_bitcell
xrow0_8 BL8 BLB8 WL0 VDD 0 haust_bitcell
xrow0_9 BL9 BLB9 WL0 VDD 0 haust_bitcell
xrow0_10 BL10 BLB10 WL0 VDD 0 haust_bitcell
xrow0_11 BL11 BLB11 WL0 VDD 0 haust_bitcell
xrow0_12 BL12 BLB12 WL0 VDD 0 haust_bitcell
xrow0_13 BL13 BLB13 WL0 VDD 0 haust_bitcell
xrow0_14 BL14 BLB14 WL0 VDD 0 haust_bitcell
xrow0_15 BL15 BLB15 WL0 VDD 0 haust_bitcell
cwire_wl0 WL0 0 10f
.ic v(xrow0_0.Q)={vdd} v(xrow0_0.QB)=0 v(xrow0_1.Q)={vdd} v(xrow0_1.QB)=0 v(xrow0_2.Q)={vdd} v(xrow0_2.QB)=0 v(xrow0_3.Q)={vdd} v(xrow0_3.QB)=0
+ v(xrow0_4.Q)={vdd} v(xrow0_4.QB)=0 v(xrow0_5.Q)={vdd} v(xrow0_5.QB)=0 v(xrow0_6.Q)={vdd} v(xrow0_6.QB)=0 v(xrow0_7.Q)={vdd} v(xrow0_7.QB)=0
+ v(xrow0_8.Q)={vdd} v(xrow0_8.QB)=0 v(xrow0_9.Q)={vdd} v(xrow0_9.QB)=0 v(xrow0_10.Q)={vdd} v(xrow0_10.QB)=0 v(xrow0_11.Q)={vdd} v(xrow0_11.QB)=0
+ v(xrow0_12.Q)={vdd} v(xrow0_12.QB)=0 v(xrow0_13.Q)={vdd} v(xrow0_13.QB)=0 v(xrow0_14.Q)={vdd} v(xrow0_14.QB)=0 v(xrow0_15.Q)={vdd} v(xrow0_15.QB)=0

* WIRE ESTIMATES
* As in haust.spice.
cwire_wlen WLEN 0 25f
cwire_wel WEL 0 15f
cwire_stop STOP 0 10f
cwire_pgood PGOOD 0 10f
cwire_clamp CLAMP 0 12f  $ 60 um along the wordline drivers

* PGOOD LOADS
* The output latches, the done stage's two minimum gates and the controller's three standard-cell
* inputs, about 2 fF each (estimate).
xout SAO0 SAO1 SAO2 SAO3 SAO4 SAO5 SAO6 SAO7 SAO8 SAO9 SAO10 SAO11 SAO12 SAO13 SAO14 SAO15
+ SAOB0 SAOB1 SAOB2 SAOB3 SAOB4 SAOB5 SAOB6 SAOB7 SAOB8 SAOB9 SAOB10 SAOB11 SAOB12 SAOB13 SAOB14 SAOB15 PGOOD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ AGREE0 AGREE1 AGREE2 AGREE3 AGREE4 AGREE5 AGREE6 AGREE7 AGREE8 AGREE9 AGREE10 AGREE11 AGREE12 AGREE13 AGREE14 AGREE15 VDD 0 haust_outlatch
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
xdone_load PGOOD PGOOD_DONE VDD 0 bench_inv wn=0.42 wp=0.42
cctrl_pgood PGOOD 0 6f
.ic v(xout.xbit0.QL)=0 v(xout.xbit0.QB)={vdd} v(Q0)=0 v(xout.xbit1.QL)=0 v(xout.xbit1.QB)={vdd} v(Q1)=0 v(xout.xbit2.QL)=0 v(xout.xbit2.QB)={vdd} v(Q2)=0
+ v(xout.xbit3.QL)=0 v(xout.xbit3.QB)={vdd} v(Q3)=0 v(xout.xbit4.QL)=0 v(xout.xbit4.QB)={vdd} v(Q4)=0 v(xout.xbit5.QL)=0 v(xout.xbit5.QB)={vdd} v(Q5)=0
+ v(xout.xbit6.QL)=0 v(xout.xbit6.QB)={vdd} v(Q6)=0 v(xout.xbit7.QL)=0 v(xout.xbit7.QB)={vdd} v(Q7)=0 v(xout.xbit8.QL)=0 v(xout.xbit8.QB)={vdd} v(Q8)=0
+ v(xout.xbit9.QL)=0 v(xout.xbit9.QB)={vdd} v(Q9)=0 v(xout.xbit10.QL)=0 v(xout.xbit10.QB)={vdd} v(Q10)=0 v(xout.xbit11.QL)=0 v(xout.xbit11.QB)={vdd} v(Q11)=0
+ v(xout.xbit12.QL)=0 v(xout.xbit12.QB)={vdd} v(Q12)=0 v(xout.xbit13.QL)=0 v(xout.xbit13.QB)={vdd} v(Q13)=0 v(xout.xbit14.QL)=0 v(xout.xbit14.QB)={vdd} v(Q14)=0
+ v(xout.xbit15.QL)=0 v(xout.xbit15.QB)={vdd} v(Q15)=0

.save v(PD) v(VDDP) v(PGOOD) v(CLAMP) v(WLEN) i(vdd) i(vvddp_meter)
.tran 10p {t_end} 0 20p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pwr.dat v(PD) v(VDDP) v(PGOOD) v(CLAMP) v(WLEN) i(vdd) i(vvddp_meter)
.endc
.end
