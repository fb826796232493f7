.subckt haust_bitcell BL BLB WL VDD VSS

* ACCESS
xpg_bl BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.0609 pd=1.42 ps=1.13  $ L 1.2 um cuts the read current, so the bitline moves slowly against the trip-to-SAE delay and the replica ratio sets the split (split bench)
xpg_blb BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.0609 pd=1.42 ps=1.13  $ as xpg_bl

* PULL-DOWN
xpd_q Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.97 ps=2.26  $ with the long access devices the read SNM is far above the stretch row (snm bench, ff, 1.62 V)
xpd_qb QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.97 ps=2.26  $ as xpd_q

* PULL-UP
xpu_q Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5 um keeps every cell writable against the long access devices: a wordline margin of at least 305 mV at tt, ss and ff over the supply and temperature ranges (swrite bench, 20 samples, worst at ss, 1.98 V, 85 C); 0.3 um left -21 mV there
xpu_qb QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xpu_q

.ends
