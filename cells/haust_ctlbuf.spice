.subckt haust_ctlbuf_bit IN OUT VDDP VSS
xin_p MID IN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 1.26 um of gate, light enough for a controller latch's output
xin_n MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xout_p OUT MID VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out of about 2.4 from MID
xout_n OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pfet
.ends haust_ctlbuf_bit

.subckt haust_ctlbuf WLEN_CTRL AL0_CTRL AL1_CTRL AL2_CTRL AL3_CTRL WEL_CTRL FAST_CTRL DL0_CTRL DL1_CTRL DL2_CTRL DL3_CTRL DL4_CTRL DL5_CTRL DL6_CTRL DL7_CTRL DL8_CTRL DL9_CTRL DL10_CTRL DL11_CTRL DL12_CTRL DL13_CTRL DL14_CTRL DL15_CTRL
+ WLEN AL0 AL1 AL2 AL3 WEL FAST DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 VDDP VSS

* WORDLINE ENABLE
* WLEN carries about 73 um of gate (wordline drivers, precharge, write drivers, SAE driver and
* replica) and 25 fF of wire, against 2 to 14 um on the other lines, so four buffers drive it.
xwlen0 WLEN_CTRL WLEN VDDP VSS haust_ctlbuf_bit
xwlen1 WLEN_CTRL WLEN VDDP VSS haust_ctlbuf_bit
xwlen2 WLEN_CTRL WLEN VDDP VSS haust_ctlbuf_bit
xwlen3 WLEN_CTRL WLEN VDDP VSS haust_ctlbuf_bit

* ADDRESS, MODE AND DATA
xal0 AL0_CTRL AL0 VDDP VSS haust_ctlbuf_bit
xal1 AL1_CTRL AL1 VDDP VSS haust_ctlbuf_bit
xal2 AL2_CTRL AL2 VDDP VSS haust_ctlbuf_bit
xal3 AL3_CTRL AL3 VDDP VSS haust_ctlbuf_bit
xwel WEL_CTRL WEL VDDP VSS haust_ctlbuf_bit
xfast FAST_CTRL FAST VDDP VSS haust_ctlbuf_bit
xdl0 DL0_CTRL DL0 VDDP VSS haust_ctlbuf_bit
xdl1 DL1_CTRL DL1 VDDP VSS haust_ctlbuf_bit
xdl2 DL2_CTRL DL2 VDDP VSS haust_ctlbuf_bit
xdl3 DL3_CTRL DL3 VDDP VSS haust_ctlbuf_bit
xdl4 DL4_CTRL DL4 VDDP VSS haust_ctlbuf_bit
xdl5 DL5_CTRL DL5 VDDP VSS haust_ctlbuf_bit
xdl6 DL6_CTRL DL6 VDDP VSS haust_ctlbuf_bit
xdl7 DL7_CTRL DL7 VDDP VSS haust_ctlbuf_bit
xdl8 DL8_CTRL DL8 VDDP VSS haust_ctlbuf_bit
xdl9 DL9_CTRL DL9 VDDP VSS haust_ctlbuf_bit
xdl10 DL10_CTRL DL10 VDDP VSS haust_ctlbuf_bit
xdl11 DL11_CTRL DL11 VDDP VSS haust_ctlbuf_bit
xdl12 DL12_CTRL DL12 VDDP VSS haust_ctlbuf_bit
xdl13 DL13_CTRL DL13 VDDP VSS haust_ctlbuf_bit
xdl14 DL14_CTRL DL14 VDDP VSS haust_ctlbuf_bit
xdl15 DL15_CTRL DL15 VDDP VSS haust_ctlbuf_bit

.ends haust_ctlbuf
