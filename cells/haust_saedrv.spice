.subckt haust_saegroup DETB WEB SAE ISO SAET VDDP VSS

* SAE
xsae_p SAE DETB VDDP VDDP sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ the SAE rail and the SAET buffer
xsae_n SAE DETB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ SAE fall is not timed

* ISOLATION
* ISO = NAND(DETB, WEB) rises with SAE and closes the isolation pfets. In a write it stays high.
xiso_pa ISO DETB VDDP VDDP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ raises the 32 isolation gates and the ISO rail
xiso_pb ISO WEB VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds ISO high through a write; WE moves only while idle
xiso_na ISO DETB iso_s VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=8.29  $ releases the isolation at the cycle close; not timed
xiso_nb iso_s WEB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=8.29 ps=8.58  $ as xiso_na

* LATCH TAIL
* SAET waits two stages after SAE, by which time ISO has closed the isolation pfets.
xsaetb_n SAETB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the timed edge is the fall
xsaetb_p SAETB SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ only resets SAET
xsaet_n SAET SAETB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ SAET fall is not timed
xsaet_p SAET SAETB VDDP VDDP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ raises the 16 tails and the SAET rail

.ends

.subckt haust_saedrv RBL RWL WE WLEN STOP DETA SAE SAET ISO VDDP VSS

* ENABLES
xwlenb_n WLENB WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ resets the write timer while idle
xwlenb_p WLENB WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xwlenb_n
xweb_n WEB WE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the detector enable and the ISO gate; WE moves only while idle
xweb_p WEB WE VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xweb_n
* The detector's pull-up waits for RWL, which rises with the selected wordline, so it does not
* fight the detector's pull-down through the wordline's own delay.
xenb_na ENB RWL ENB_S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=2.29  $ turns the detector on as RBL starts to fall
xenb_nb ENB_S WEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=2.29 ps=2.58  $ as xenb_na
xenb_pa ENB RWL VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns it off once the wordlines close
xenb_pb ENB WEB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ and keeps it off in writes

* DETECTOR
* Ratioed: the pull-up is fully on during a read, so DETA rises quickly once RBL has fallen far
* enough that the nfet can no longer hold it. A CMOS inverter would not do, because at ss, -40 C its
* two thresholds add up to nearly VDDP and it switches about 170 ps after RBL crosses VDDP/2. DETA
* drives one inverter, so the detector stays small and so does the current of its fight.
xdeta_n DETA RBL VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=8.38 ps=8.38  $ 5:4 to xdeta_p, as the first cut's trip
xdeta_p DETA ENB VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98  $ raises DETB's inverter alone
xdeta_hold DETA DETB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds DETA high once the pull-up is off at the wordline close; the precharged RBL overpowers it
xdeta_keep DETA WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds DETA low in writes while RBL is low
xdetb_n DETB DETA VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ the timed edge is the fall; drives the SAE group and the STOP gate beside it
xdetb_p DETB DETA VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ only resets the group

* RBL RELEASE
* Once STOP has risen RBL is pulled to ground, so the detector nfet turns off and the detector draws
* no current for the rest of the access.
xrbl_dis RBL STOP rbl_dis_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=2.29  $ RBL to ground before the cycle closes
xrbl_dis_en rbl_dis_s WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=2.29 ps=2.58  $ lets go as WLEN falls, so the RBL precharge never fights it

* WRITE TIMER
* A copy of the bit cell, written through a copy of the access device and the write driver's
* stack, so the wordline closes when a cell would have flipped, at every corner. Its drawn nodes
* carry several times a cell's capacitance, which gives the margin over the array's cells; a
* second copy in series, which the schematic needed, made a write outlast the cycle at ss once
* drawn. It stays flipped until the access ends.
xw1_pg W1 RWL w1_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.0609 pd=1.42 ps=1.13  $ the cell's access device
xw1_pgb W1B RWL VDDP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.0609 pd=1.42 ps=1.13  $ the other access device, on a bitline at VDDP
xw1_drv w1_s WE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.0609 as=0.435 pd=1.13 ps=3.58  $ the write driver's stack, off in reads
xw1_pd W1 W1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ the cell's pull-down
xw1_pu W1 W1B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ the cell's pull-up
xw1b_pd W1B W1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ the cell's other inverter
xw1b_pu W1B W1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ the cell's other inverter
xw1_rst W1B WLENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ flips the stage back while idle; wins easily over the 0.42 um pull-up

* STOP
* STOP = NAND(DETB, WDONEB) rises one stage after DETB falls on a read, or after the write timer
* fires on a write, and holds until the cycle closes.
xwdoneb_n WDONEB W1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeps the STOP gate off the timer's cell node
xwdoneb_p WDONEB W1B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xwdoneb_n
xstop_pa STOP DETB VDDP VDDP sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 150 fF of wordline rows and the done stage; the read swing ends 1.43 times the split at SAE, 1.52 at 22 um (split bench, ff, extracted)
xstop_pb STOP WDONEB VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ closes a write; not speed-critical
xstop_na STOP DETB stop_s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=4.29  $ STOP fall is not timed
xstop_nb stop_s WDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=4.29 ps=4.58  $ as xstop_na

* SAE DRIVER
* One group, four times the width of the first cut's four local groups, at the row's end next to
* the detector. SAE, ISO and SAET run along the SA row on met1 rails of a few tens of ohms, so the
* far SA fires within a picosecond of the near one, and the detector's output stays short.
xgroup DETB WEB SAE ISO SAET VDDP VSS haust_saegroup

.ends
