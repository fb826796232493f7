.subckt haust_sa BL BLB ISO SAET OUT OUTB VDDP VSS

* ISOLATION
* ISO turns the isolation pfets off before SAET turns the tail on, so the latch resolves on its own
* nodes and never pulls on a bitline. ISO is also high through a write, so the write drivers and the
* precharge do not swing the latch nodes with the bitlines, and the SA outputs stay low.
xiso_bl SBL ISO BL VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ latch node follows the bitline closely while ISO is low, and 16 of these stay a light ISO load
xiso_blb SBLB ISO BLB VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xiso_bl

* INPUT PAIR
* Pelgrom: sigma(dVT) = A_VT / sqrt(W L) with A_VT = 6.5 mV um, the highest of ten fixed-seed samples
* of the avt bench at tt (5.64 to 6.16 mV um, pairs of 1.05 and 2.1 um2), rounded up. W L = 0.9 um2
* gives 6.9 mV, over the plan's 5 mV share of the pair: the latch nodes are part of the bitline load
* in every read, and the first cut's 1.8 um2 pair (4.8 mV, 3.8 mV measured) cost average current.
* The offset bench gives a sigma of 5.9 to 6.2 mV over the five corners (30 samples each, CI run,
* schematic), inside the 7 mV target.
xn_bl SBL SBLB TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ W L by Pelgrom above, L 0.3 keeps W/L at 10 for regeneration speed
xn_blb SBLB SBL TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xn_bl

* LOAD PAIR
xp_bl SBL SBLB VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two thirds of the pair's width; restores the winning node, and the output inverters hold the other output low
xp_blb SBLB SBL VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xp_bl

* TAIL
xtail TAIL SAET VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half the pair's width; wider only adds SAET load

* DUMMIES
* Each row of the drawn cross-quads ends in an off dummy on the drain beside it, so every finger
* of both pairs sees the same poly on either side. A dummy's source is tied to its drain.
xdn_bl0 SBL VSS SBL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0 as=0.405 pd=0 ps=2.04
xdn_bl1 SBL VSS SBL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0 as=0.405 pd=0 ps=2.04
xdn_blb0 SBLB VSS SBLB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0 as=0.405 pd=0 ps=2.04
xdn_blb1 SBLB VSS SBLB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0 as=0.405 pd=0 ps=2.04
xdp_bl0 SBL VDDP SBL VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0 as=0.27 pd=0 ps=1.54
xdp_bl1 SBL VDDP SBL VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0 as=0.27 pd=0 ps=1.54
xdp_blb0 SBLB VDDP SBLB VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0 as=0.27 pd=0 ps=1.54
xdp_blb1 SBLB VDDP SBLB VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0 as=0.27 pd=0 ps=1.54

* OUTPUTS
* Each output inverts the node on the other side, so both rest low while the nodes sit at the
* precharged bitlines, and OUT rises when BL is above BLB.
xout_n OUT SBLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ equal pfet and nfet put the trip near mid-rail, below the dip of the winning node
xout_p OUT SBLB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the output latch input and its wire
xoutb_n OUTB SBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xout_n
xoutb_p OUTB SBL VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xout_p

.ends
