.subckt haust_pwr PD VDDP PGOOD CLAMP VDD VSS

* PD BUFFER
xpdb_p PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives eight gates; off in PD, so l=0.18
xpdb_n PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ its fall starts the clamps and turns the header off
xpdd_p PDD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ discharge gate only
xpdd_n PDD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ discharge gate only

* MAIN HEADER
* Fifteen 20 um fingers carry the access current. l=0.18 cuts their off current in PD.
xhead0 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop
xhead1 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop
xhead2 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop
xhead3 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop
xhead4 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop
xhead5 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop
xhead6 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop
xhead7 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop
xhead8 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop
xhead9 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop
xhead10 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop
xhead11 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop
xhead12 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop
xhead13 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop
xhead14 VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ droop

* RAMP DRIVER
* The main header turns on only once the detector has seen VDDP near VDD, so its pull-down is kept weak to
* limit the step that closes the last few percent.
xhg_p0 HG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ turns the header off at PD
xhg_p1 HG GOOD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xhg_p0
xhg_n0 HG PDB hg_s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=4.29  $ slow on purpose: the header step sets the peak VDD current, 1.58 mA at ff, and PGOOD waits for it, 6.59 ns after PD at ss 85 C (pwr bench, schematic)
xhg_n1 hg_s GOOD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=4.29 ps=4.58  $ slow on purpose: the header step sets the peak VDD current, 1.58 mA at ff, and PGOOD waits for it, 6.59 ns after PD at ss 85 C (pwr bench, schematic)

* RAMP HEADER
* A pfet mirror copies four times the current of a long nfet into VDDP, so the ramp current follows the
* nfet and not the pfet, whose current spreads more over the corners.
xramp VDDP RG VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.18 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ peak VDD current 0.76 mA at ss 85 C and 1.58 mA at ff with the header step (pwr bench, schematic)
xramp_ref RG RG VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.18 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ peak VDD current 0.76 mA at ss 85 C and 1.58 mA at ff with the header step (pwr bench, schematic)
xramp_bias RG RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=5.98 ps=5.98  $ l=1 narrows the spread of the ramp current over the corners
xramp_off RG RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ turns the mirror off

* RAMP = NOR(PD, GOOD)
xramp_p0 ramp_s PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.29 pd=4.58 ps=4.29  $ off in PD, so l=0.18
xramp_p1 RAMP GOOD ramp_s VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.29 as=0.58 pd=4.29 ps=4.58  $ off in PD, so l=0.18
xramp_n0 RAMP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum useful
xramp_n1 RAMP GOOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum useful

* DECOUPLING
* No MIM on VDDP. The periphery's own junctions and gates, 1.1 to 1.3 pF, take the edges of an
* access, and a MIM would only slow the ramp, whose current the inrush bound caps. A write's restore
* droops VDDP by at most 2.6%, at ff (pwr bench, schematic).

* DISCHARGE
xdis VDDP PDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ VDDP below 0.1 V 4.73 ns after PD at ss 85 C, 3.19 ns at ff (pwr bench, schematic)

* POWER-GOOD DETECTOR
* Schmitt trigger on VDDP. The footer cuts the input stage in PD, when VDDP crosses mid-rail on its way down.
xdet_p0 det_p VDDP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=2.29  $ on in PD, leakage no concern
xdet_p1 DETB VDDP det_p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=2.29 ps=2.58  $ on in PD, leakage no concern
xdet_n0 DETB VDDP det_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=1.13  $ minimum
xdet_n1 det_n VDDP det_f VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=1.13 ps=1.13  $ sets the rising trip high, so VDDP is above 99.7% of VDD when PGOOD rises at ss and ff (pwr bench, schematic)
xdet_foot det_f PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=1.13 ps=1.42  $ minimum
xdet_nfb VDD DETB det_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sets the trip against xdet_n1, see there
xdet_pfb VSS DETB det_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lowers the falling trip; off in PD, so l=0.18
xdet_pd DETB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds DETB high in PD
xgood_p GOOD DETB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in PD, so l=0.18
xgood_n GOOD DETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ four gates

* PGOOD = NOR(PD, HG)
* Taken from the header gate, so PGOOD waits until the main header is on.
xpg_p0 pg_s PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=0.58 pd=8.58 ps=8.29  $ drives the output latches, the done stage, the controller and 50 um of wire; off in PD, so l=0.18
xpg_p1 PGOOD HG pg_s VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=0.58 as=1.16 pd=8.29 ps=8.58  $ drives the output latches, the done stage, the controller and 50 um of wire; off in PD, so l=0.18
xpg_n0 PGOOD PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PGOOD falls 169 ps after PD at ss 85 C (pwr bench, schematic)
xpg_n1 PGOOD HG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wake only

* CLAMP = NAND(PDB, HGB)
xhgb_p HGB HG VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ switches early in HG's fall, so the clamps release before PGOOD rises; off in PD, so l=0.18
xhgb_n HGB HG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xclamp_p0 CLAMP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 18 clamps, 18 GO gates and 60 um of wire; every WL below 0.1 V 0.39 ns after PD at ss (wldrv bench, schematic)
xclamp_p1 CLAMP HGB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches xclamp_p0
xclamp_n0 CLAMP PDB clamp_s VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=0.87 pd=12.58 ps=12.29  $ release only
xclamp_n1 clamp_s HGB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=12.29 ps=12.58  $ release only

.ends haust_pwr
