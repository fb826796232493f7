Static write, 32 cells written from 1 to 0 while the wordline rises past VDD
* typed by benches/swrite_deck.py
.include cells/haust_bitcell.spice
.include cells/haust_wdrv.spice

.param t_ramp=400n

* SUPPLIES
vddp VDDP 0 {vdd}
vdda VDD 0 {vdd}

* CONTROLS
* Both write drivers pull every BL low from the start, with the hold on every BLB. The wordline
* rises at 6 mV/ns, slowly enough that each cell flips within about 10 mV of its static trip, and
* runs on 0.4 V past VDD so that a cell that does not flip at the full level still gives a figure.
vwe WE 0 {vdd}
vwlen WLEN 0 {vdd}
vwl WL 0 pwl(0 0 1n 0 {1n+t_ramp} {vdd+0.4})

* WRITE DRIVERS
xwdrv0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WE WLEN BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDDP 0 haust_wdrv
xwdrv1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WE WLEN BL16 BLB16 BL17 BLB17 BL18 BLB18 BL19 BLB19 BL20 BLB20 BL21 BLB21 BL22 BLB22 BL23 BLB23 BL24 BLB24 BL25 BLB25 BL26 BLB26 BL27 BLB27 BL28 BLB28 BL29 BLB29 BL30 BLB30 BL31 BLB31 VDDP 0 haust_wdrv

* CELLS
* One cell on each column, each with its own mismatch, all on the one wordline.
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
xcell16 BL16 BLB16 WL VDD 0 haust_bitcell
xcell17 BL17 BLB17 WL VDD 0 haust_bitcell
xcell18 BL18 BLB18 WL VDD 0 haust_bitcell
xcell19 BL19 BLB19 WL VDD 0 haust_bitcell
xcell20 BL20 BLB20 WL VDD 0 haust_bitcell
xcell21 BL21 BLB21 WL VDD 0 haust_bitcell
xcell22 BL22 BLB22 WL VDD 0 haust_bitcell
xcell23 BL23 BLB23 WL VDD 0 haust_bitcell
xcell24 BL24 BLB24 WL VDD 0 haust_bitcell
xcell25 BL25 BLB25 WL VDD 0 haust_bitcell
xcell26 BL26 BLB26 WL VDD 0 haust_bitcell
xcell27 BL27 BLB27 WL VDD 0 haust_bitcell
xcell28 BL28 BLB28 WL VDD 0 haust_bitcell
xcell29 BL29 BLB29 WL VDD 0 haust_bitcell
xcell30 BL30 BLB30 WL VDD 0 haust_bitcell
xcell31 BL31 BLB31 WL VDD 0 haust_bitcell
.ic v(xcell0.Q)={vdd} v(xcell0.QB)=0 v(xcell1.Q)={vdd} v(xcell1.QB)=0 v(xcell2.Q)={vdd} v(xcell2.QB)=0
+ v(xcell3.Q)={vdd} v(xcell3.QB)=0 v(xcell4.Q)={vdd} v(xcell4.QB)=0 v(xcell5.Q)={vdd} v(xcell5.QB)=0
+ v(xcell6.Q)={vdd} v(xcell6.QB)=0 v(xcell7.Q)={vdd} v(xcell7.QB)=0 v(xcell8.Q)={vdd} v(xcell8.QB)=0
+ v(xcell9.Q)={vdd} v(xcell9.QB)=0 v(xcell10.Q)={vdd} v(xcell10.QB)=0 v(xcell11.Q)={vdd} v(xcell11.QB)=0
+ v(xcell12.Q)={vdd} v(xcell12.QB)=0 v(xcell13.Q)={vdd} v(xcell13.QB)=0 v(xcell14.Q)={vdd} v(xcell14.QB)=0
+ v(xcell15.Q)={vdd} v(xcell15.QB)=0 v(xcell16.Q)={vdd} v(xcell16.QB)=0 v(xcell17.Q)={vdd} v(xcell17.QB)=0
+ v(xcell18.Q)={vdd} v(xcell18.QB)=0 v(xcell19.Q)={vdd} v(xcell19.QB)=0 v(xcell20.Q)={vdd} v(xcell20.QB)=0
+ v(xcell21.Q)={vdd} v(xcell21.QB)=0 v(xcell22.Q)={vdd} v(xcell22.QB)=0 v(xcell23.Q)={vdd} v(xcell23.QB)=0
+ v(xcell24.Q)={vdd} v(xcell24.QB)=0 v(xcell25.Q)={vdd} v(xcell25.QB)=0 v(xcell26.Q)={vdd} v(xcell26.QB)=0
+ v(xcell27.Q)={vdd} v(xcell27.QB)=0 v(xcell28.Q)={vdd} v(xcell28.QB)=0 v(xcell29.Q)={vdd} v(xcell29.QB)=0
+ v(xcell30.Q)={vdd} v(xcell30.QB)=0 v(xcell31.Q)={vdd} v(xcell31.QB)=0

.tran 0.5n {t_ramp+2n}

.control
run
set wr_singlescale
set wr_vecnames
wrdata swrite.dat v(WL)
+ v(xcell0.Q) v(xcell0.QB)
+ v(xcell1.Q) v(xcell1.QB)
+ v(xcell2.Q) v(xcell2.QB)
+ v(xcell3.Q) v(xcell3.QB)
+ v(xcell4.Q) v(xcell4.QB)
+ v(xcell5.Q) v(xcell5.QB)
+ v(xcell6.Q) v(xcell6.QB)
+ v(xcell7.Q) v(xcell7.QB)
+ v(xcell8.Q) v(xcell8.QB)
+ v(xcell9.Q) v(xcell9.QB)
+ v(xcell10.Q) v(xcell10.QB)
+ v(xcell11.Q) v(xcell11.QB)
+ v(xcell12.Q) v(xcell12.QB)
+ v(xcell13.Q) v(xcell13.QB)
+ v(xcell14.Q) v(xcell14.QB)
+ v(xcell15.Q) v(xcell15.QB)
+ v(xcell16.Q) v(xcell16.QB)
+ v(xcell17.Q) v(xcell17.QB)
+ v(xcell18.Q) v(xcell18.QB)
+ v(xcell19.Q) v(xcell19.QB)
+ v(xcell20.Q) v(xcell20.QB)
+ v(xcell21.Q) v(xcell21.QB)
+ v(xcell22.Q) v(xcell22.QB)
+ v(xcell23.Q) v(xcell23.QB)
+ v(xcell24.Q) v(xcell24.QB)
+ v(xcell25.Q) v(xcell25.QB)
+ v(xcell26.Q) v(xcell26.QB)
+ v(xcell27.Q) v(xcell27.QB)
+ v(xcell28.Q) v(xcell28.QB)
+ v(xcell29.Q) v(xcell29.QB)
+ v(xcell30.Q) v(xcell30.QB)
+ v(xcell31.Q) v(xcell31.QB)
.endc
.end
