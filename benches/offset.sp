SA0 input offset in haust_core, fired by its own replica path
.include cells/haust_core.spice

* BENCH DRIVERS
.subckt bench_inv A Y VDD VSS wn=1 wp=2
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends
.subckt bench_nor2 A B Y VDD VSS wn=1 wp=4
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpa MID A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.145} pd={2*wp+0.58} ps={2*wp+0.29}
xpb Y B MID VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.145} pd={2*wp+0.58} ps={2*wp+0.29}
.ends

.param t_wlen=0.3n t_sample=8.3n

* SUPPLIES
vddp VDDP 0 {vdd}
vdda VDD 0 {vdd}

* ACCESS START
* WLEN from a 100 ps edge through two inverters. Each replica wordline is WLEN & !STOP from a
* NOR of WLEN's complement and STOP, as in the wordline drivers, so RBL stops near the trip.
vstart START_SRC 0 pwl(0 0 {t_wlen} 0 {t_wlen+100p} {vdd})
rstart START_SRC START 100
xwlenb START WLENB VDDP 0 bench_inv wn=1 wp=2
xwlen WLENB WLEN VDDP 0 bench_inv wn=2 wp=4
cwire_wlen WLEN 0 25f
xrwl WLENB STOP RWL VDDP 0 bench_nor2 wn=1 wp=4
xrwlf WLENB STOP RWLF VDDP 0 bench_nor2 wn=1 wp=4
cstop STOP 0 35f  $ wordline driver and done stage inputs with their wire
vwe WE_SRC 0 0
rwe WE_SRC WE 100

* BITLINES
* SA0 sees a differential input about a common mode 60 mV under VDDP, set by the search below
* through vhalf_bl and vhalf_blb. The other SAs rest on precharged bitlines.
vcommon COMMON 0 {vdd-0.06}
vhalf_bl BL0 COMMON dc 0
vhalf_blb COMMON BLB0 dc 0

* CORE
xcore BL0 BLB0 VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP
+ RWL RWLF WLEN WE SAO0 SAO1 SAO2 SAO3 SAO4 SAO5 SAO6 SAO7 SAO8 SAO9 SAO10 SAO11 SAO12 SAO13 SAO14 SAO15
+ SAOB0 SAOB1 SAOB2 SAOB3 SAOB4 SAOB5 SAOB6 SAOB7 SAOB8 SAOB9 SAOB10 SAOB11 SAOB12 SAOB13 SAOB14 SAOB15
+ STOP VDDP VDD 0 haust_core
csao0 SAO0 0 2f  $ output latch input
csaob0 SAOB0 0 2f  $ output latch input

.save v(SAO0) v(SAOB0) v(xcore.SAE)
.tran 0.05n {t_sample}

* OFFSET SEARCH
* Two trials at the ends of the range, then halving. The input is changed with alter, so the
* circuit is never reloaded and every trial sees the same mismatch. offset.py finds the offset
* from the decisions.
* The range is shifted by 0.1 mV so that no trial is exactly zero, where the schematic without
* mismatch is perfectly balanced and never resolves. Near balance the extracted latch needed more
* than 4 ns at ss in one sample of 150, so the decision is read 8 ns after WLEN rises.
.control
set wr_singlescale
set wr_vecnames
let trials = 10
let input_mv = vector(trials)
let out_v = vector(trials)
let outb_v = vector(trials)
let sae_v = vector(trials)
let low = -39.9
let high = 40.1
let k = 0
while k < trials
  let now = (low + high) / 2
  if k = 0
    let now = high
  end
  if k = 1
    let now = low
  end
  let half = now / 2000
  alter vhalf_bl dc = $&half
  alter vhalf_blb dc = $&half
  run
  let last = length(time) - 1
  let input_mv[k] = now
  let out_v[k] = v(SAO0)[last]
  let outb_v[k] = v(SAOB0)[last]
  let sae_v[k] = v(xcore.SAE)[last]
  if k > 1
    if out_v[k] > outb_v[k]
      let high = now
    else
      let low = now
    end
  end
  destroy all
  let k = k + 1
end
setplot new
let trial = vector(trials)
setscale trial
let input = const.input_mv
let sao0 = const.out_v
let saob0 = const.outb_v
let sae = const.sae_v
wrdata offset.dat input sao0 saob0 sae
.endc
.end
