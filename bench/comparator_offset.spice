comparator input offset after offset storage, with hold capacitors and track switches

.include ../ip/comparator.spice

.param level=0.35 diff=0 vtop={vdd}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib ib 0 pwl(0 0 10n 0 10.1n 20u)          ; bias block sink, on with cal_en

* PHASES
* cal_en rises at 10 ns, as in the chip: with it high and az low at time zero, the stage-2 storage nodes and the
* latch inputs would have no DC path in the operating point.
* Both holds track until 190 ns, through a settling period of three cycles as in the chip, and the preamp inputs
* follow them until 210 ns. Then one trial period of the climb: A holds the reference through offset storage, B
* tracks the newer level, and the strobe rises in the middle of the third cycle.
Vaz az_s 0 pwl(0 0 210n 0 210.3n {vtop} 260n {vtop} 260.3n 0)
Vtka trk_a_s 0 pwl(0 {vtop} 190n {vtop} 190.3n 0)
Vtkb trk_b_s 0 pwl(0 {vtop} 190n {vtop} 190.3n 0 260n 0 260.3n {vtop} 310n {vtop} 310.3n 0)
Vlat latch_s 0 pwl(0 0 335n 0 335.3n {vtop} 360n {vtop} 360.3n 0)
Ven en_s 0 pwl(0 0 10n 0 10.3n {vtop})
Ren en_s cal_en 1k
Raz az_s az 200
Rtka trk_a_s trk_a 200
Rtkb trk_b_s trk_b 200
Rlat latch_s latch 200

* DETECTOR OUTPUT
* B first holds a level 3 mV off, as a previous trial would leave it, then tracks the reference level less diff.
Vsa src_a 0 {level}
Vsb src_b 0 pwl(0 {level-3m} 250n {level-3m} 251n {level-diff})
Rsa src_a rect_a 5k
Rsb src_b rect_b 5k

* HOLDS
* Same track switches, inverters, parking switch and capacitor as each hold of the detector.
XMeinp en_b cal_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMeinn en_b cal_en 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMtia trk_ab trk_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMtib trk_ab trk_a 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMtic trk_bb trk_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMtid trk_bb trk_b 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMta rect_a trk_a hold_a 0 sg13_lv_nmos w=2u l=0.13u
XMtb rect_b trk_b hold_b 0 sg13_lv_nmos w=2u l=0.13u
XMtap rect_a trk_ab hold_a vdd sg13_lv_pmos w=8u l=0.13u
XMtbp rect_b trk_bb hold_b vdd sg13_lv_pmos w=8u l=0.13u
XMpka hold_a en_b rect_a 0 sg13_lv_nmos w=0.15u l=0.13u
XMpkb hold_b en_b rect_b 0 sg13_lv_nmos w=0.15u l=0.13u
XCha hold_a 0 cap_cmim w=18.4u l=18.4u
XChb hold_b 0 cap_cmim w=18.4u l=18.4u
Cwha hold_a 0 10f
Cwhb hold_b 0 10f

* COMPARATOR
xcmp vdd 0 cal_en hold_a hold_b az latch cmp ib comparator
Ccmp cmp 0 5f

.control
set num_threads=1
option noinit

* OFFSET SEARCH
* cmp is high when hold_a > hold_b, so diff is raised while cmp stays low.
* Every vector is made before the first run, so that it outlives the run's plot.
let lo = -4e-3
let hi = 4e-3
let mid = 0
let step = 0
let offset = 0
let resolved = 0
let delay = 0
while step < 10
  let mid = (lo + hi) / 2
  alterparam diff = $&mid
  reset
  tran 0.1n 362n
  meas tran decision find v(cmp) at=359n
  meas tran supply find v(vdd) at=359n
  if decision > supply / 2
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let offset = 1000 * (lo + hi) / 2
echo offset_mv = $&offset

* RESOLUTION AND DELAY
* One millivolt either side of the trip point must resolve before the reading edge.
let mid = hi + 1e-3
alterparam diff = $&mid
reset
tran 0.1n 362n
meas tran high_level find v(cmp) at=359n
meas tran supply find v(vdd) at=359n
meas tran delay_high trig v(latch) val=0.5 rise=1 targ v(xcmp.outl) val=0.5 fall=1
let delay = 1e9 * delay_high
if high_level > 0.8 * supply
  let resolved = 1
end
let mid = lo - 1e-3
alterparam diff = $&mid
reset
tran 0.1n 362n
meas tran low_level find v(cmp) at=359n
meas tran supply find v(vdd) at=359n
if low_level > 0.2 * supply
  let resolved = 0
end

echo resolves_1mv = $&resolved
echo decision_ns = $&delay
.endc
.end
