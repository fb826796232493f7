HAUST wordline drivers: WLEN and STOP to WL, and the clamp at PD
.include cells/haust_wldrv.spice
.include cells/haust_pwr.spice
.include cells/haust_replica.spice
.include cells/haust_bitcell.spice

* BENCH DRIVER
.subckt bench_inv A Y VDD VSS wn=1 wp=2
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* WORDLINE LOAD
* One row of the array: 16 cells holding 0, each on a precharged bitline pair of C_BL, and the
* 48 um wordline wire of haust_array.
.subckt wl_load WL VDD
xcell0 BL0 BLB0 WL VDD 0 haust_bitcell
xcell1 BL1 BLB1 WL VDD 0 haust_bitcell
xcell2 BL2 BLB2 WL VDD 0 haust_bitcell
xcell3 BL3 BLB3 WL VDD 0 haust_bitcell
xcell4 BL4 BLB4 WL VDD 0 haust_bitcell
xcell5 BL5 BLB5 WL VDD 0 haust_bitcell
xcell6 BL6 BLB6 WL VDD 0 haust_bitcell
xcell7 BL7 BLB7 WL VDD 0 haust_bitcell
xcell8 BL8 BLB8 WL VDD 0 haust_bitcell
xcell9 BL9 BLB9 WL VDD 0 haust_bitcell
xcell10 BL10 BLB10 WL VDD 0 haust_bitcell
xcell11 BL11 BLB11 WL VDD 0 haust_bitcell
xcell12 BL12 BLB12 WL VDD 0 haust_bitcell
xcell13 BL13 BLB13 WL VDD 0 haust_bitcell
xcell14 BL14 BLB14 WL VDD 0 haust_bitcell
xcell15 BL15 BLB15 WL VDD 0 haust_bitcell
cbl0 BL0 0 20f
cblb0 BLB0 0 20f
cbl1 BL1 0 20f
cblb1 BLB1 0 20f
cbl2 BL2 0 20f
cblb2 BLB2 0 20f
cbl3 BL3 0 20f
cblb3 BLB3 0 20f
cbl4 BL4 0 20f
cblb4 BLB4 0 20f
cbl5 BL5 0 20f
cblb5 BLB5 0 20f
cbl6 BL6 0 20f
cblb6 BLB6 0 20f
cbl7 BL7 0 20f
cblb7 BLB7 0 20f
cbl8 BL8 0 20f
cblb8 BLB8 0 20f
cbl9 BL9 0 20f
cblb9 BLB9 0 20f
cbl10 BL10 0 20f
cblb10 BLB10 0 20f
cbl11 BL11 0 20f
cblb11 BLB11 0 20f
cbl12 BL12 0 20f
cblb12 BLB12 0 20f
cbl13 BL13 0 20f
cblb13 BLB13 0 20f
cbl14 BL14 0 20f
cblb14 BLB14 0 20f
cbl15 BL15 0 20f
cblb15 BLB15 0 20f
cwire WL 0 10f
.ic v(BL0)={vdd} v(BLB0)={vdd} v(xcell0.Q)=0 v(xcell0.QB)={vdd} v(BL1)={vdd} v(BLB1)={vdd} v(xcell1.Q)=0 v(xcell1.QB)={vdd}
+ v(BL2)={vdd} v(BLB2)={vdd} v(xcell2.Q)=0 v(xcell2.QB)={vdd} v(BL3)={vdd} v(BLB3)={vdd} v(xcell3.Q)=0 v(xcell3.QB)={vdd}
+ v(BL4)={vdd} v(BLB4)={vdd} v(xcell4.Q)=0 v(xcell4.QB)={vdd} v(BL5)={vdd} v(BLB5)={vdd} v(xcell5.Q)=0 v(xcell5.QB)={vdd}
+ v(BL6)={vdd} v(BLB6)={vdd} v(xcell6.Q)=0 v(xcell6.QB)={vdd} v(BL7)={vdd} v(BLB7)={vdd} v(xcell7.Q)=0 v(xcell7.QB)={vdd}
+ v(BL8)={vdd} v(BLB8)={vdd} v(xcell8.Q)=0 v(xcell8.QB)={vdd} v(BL9)={vdd} v(BLB9)={vdd} v(xcell9.Q)=0 v(xcell9.QB)={vdd}
+ v(BL10)={vdd} v(BLB10)={vdd} v(xcell10.Q)=0 v(xcell10.QB)={vdd} v(BL11)={vdd} v(BLB11)={vdd} v(xcell11.Q)=0 v(xcell11.QB)={vdd}
+ v(BL12)={vdd} v(BLB12)={vdd} v(xcell12.Q)=0 v(xcell12.QB)={vdd} v(BL13)={vdd} v(BLB13)={vdd} v(xcell13.Q)=0 v(xcell13.QB)={vdd}
+ v(BL14)={vdd} v(BLB14)={vdd} v(xcell14.Q)=0 v(xcell14.QB)={vdd} v(BL15)={vdd} v(BLB15)={vdd} v(xcell15.Q)=0 v(xcell15.QB)={vdd}
.ends

* TIMELINE
* One access of row 0 closed by STOP, then every row and both replica wordlines on together and PD
* raised while they are on. No decoder selects every row, but this puts the CLAMP gating of every
* driver to the test in one run.
.param t_wlen=0.5n t_stop=1.5n t_close=2.2n t_all=2.6n t_wlen2=3.0n t_pd=4.0n t_end=16n

* SUPPLY
vdd VDD 0 {vdd}

* POWER BLOCK
* Starts powered up: main header on, detector tripped, clamps off.
vpd PD_SRC 0 pwl(0 0 {t_pd} 0 {t_pd+100p} {vdd})
rpd PD_SRC PD 100
xpwr PD VDDP PGOOD CLAMP VDD 0 haust_pwr
cload_pgood PGOOD 0 60f  $ controller, output latches, done stage and wire, as xpg_p0 in haust_pwr
cwire_clamp CLAMP 0 12f  $ 60 um along the wordline drivers
.ic v(VDDP)={vdd} v(PGOOD)={vdd} v(CLAMP)=0 v(xpwr.HG)=0 v(xpwr.HGB)={vdd} v(xpwr.GOOD)={vdd}
+ v(xpwr.DETB)=0 v(xpwr.RAMP)=0 v(xpwr.RG)={vdd} v(xpwr.PDB)={vdd} v(xpwr.PDD)=0

* WLEN
* As the split bench drives it, with the 25 fF wire of haust.spice. xwlen_load stands for the
* other WLEN gates: the precharge buffer (1.5/2.5 um), the write enable NAND (2/2 um) and the SAE
* driver enables (1.42/1.84 um). The replica precharge is in xreplica.
vwlen WLEN_SRC 0 pwl(0 0 {t_wlen} 0 {t_wlen+100p} {vdd} {t_close} {vdd} {t_close+100p} 0 {t_wlen2} 0 {t_wlen2+100p} {vdd})
rwlen WLEN_SRC WLEN_IN 100
xwlenb WLEN_IN WLENB VDDP 0 bench_inv wn=1 wp=2
xwlen WLENB WLEN VDDP 0 bench_inv wn=4 wp=8
cwire_wlen WLEN 0 25f
xwlen_load WLEN WLEN_LOAD VDDP 0 bench_inv wn=4.92 wp=6.34

* STOP
* A 100 ps edge through 100 ohm, so the figure is the rows' own delay and not the STOP buffer's. The
* net carries the 10 fF wire of haust.spice and the done stage's two minimum gates. vstop_meter reads
* the charge into the net.
vstop STOP_SRC 0 pwl(0 0 {t_stop} 0 {t_stop+100p} {vdd} {t_close} {vdd} {t_close+100p} 0)
rstop STOP_SRC STOP_IN 100
vstop_meter STOP_IN STOP 0
cwire_stop STOP 0 10f
xstop_load STOP STOP_LOAD VDD 0 bench_inv wn=0.42 wp=0.42

* SELECTS
vdec0 DEC0_SRC 0 pwl(0 {vdd} {t_all} {vdd} {t_all+100p} {vdd})
rdec0 DEC0_SRC DEC0 100
vdec1 DEC1_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec1 DEC1_SRC DEC1 100
vdec2 DEC2_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec2 DEC2_SRC DEC2 100
vdec3 DEC3_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec3 DEC3_SRC DEC3 100
vdec4 DEC4_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec4 DEC4_SRC DEC4 100
vdec5 DEC5_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec5 DEC5_SRC DEC5 100
vdec6 DEC6_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec6 DEC6_SRC DEC6 100
vdec7 DEC7_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec7 DEC7_SRC DEC7 100
vdec8 DEC8_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec8 DEC8_SRC DEC8 100
vdec9 DEC9_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec9 DEC9_SRC DEC9 100
vdec10 DEC10_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec10 DEC10_SRC DEC10 100
vdec11 DEC11_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec11 DEC11_SRC DEC11 100
vdec12 DEC12_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec12 DEC12_SRC DEC12 100
vdec13 DEC13_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec13 DEC13_SRC DEC13 100
vdec14 DEC14_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec14 DEC14_SRC DEC14 100
vdec15 DEC15_SRC 0 pwl(0 0 {t_all} 0 {t_all+100p} {vdd})
rdec15 DEC15_SRC DEC15 100
vfast FAST_SRC 0 {vdd}
rfast FAST_SRC FAST 100

* WORDLINE DRIVERS AND LOADS
xwldrv DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14 DEC15 FAST WLEN STOP CLAMP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RWLF VDDP 0 haust_wldrv
xload0 WL0 VDD wl_load
xload1 WL1 VDD wl_load
xload2 WL2 VDD wl_load
xload3 WL3 VDD wl_load
xload4 WL4 VDD wl_load
xload5 WL5 VDD wl_load
xload6 WL6 VDD wl_load
xload7 WL7 VDD wl_load
xload8 WL8 VDD wl_load
xload9 WL9 VDD wl_load
xload10 WL10 VDD wl_load
xload11 WL11 VDD wl_load
xload12 WL12 VDD wl_load
xload13 WL13 VDD wl_load
xload14 WL14 VDD wl_load
xload15 WL15 VDD wl_load
xreplica RWL RWLF WLEN RBL VDDP VDD 0 haust_replica

.save v(WLEN) v(STOP) v(PD) v(CLAMP) v(VDDP) i(vstop_meter) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15) v(RWL) v(RWLF)
.tran 5p {t_end} 0 10p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wldrv.dat v(WLEN) v(STOP) v(PD) v(CLAMP) v(VDDP) i(vstop_meter) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15) v(RWL) v(RWLF)
.endc
.end
