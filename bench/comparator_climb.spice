comparator decision offset in the climb's own sequence, first two decisions, from power-up holds

.include ../ip/comparator.spice

.param level=0.35 rise1=0 rise2=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib ib 0 pwl(0 0 10n 0 10.1n 20u)          ; bias block sink, on with cal_en

* PHASES
* cal_ctrl's outputs, one clock cycle of 50 ns a phase from cal_en rising at 10 ns: settling period with both holds
* tracking (10 to 160 ns), reference period with both holds tracking (az 160 ns, track 210 ns), first trial on B
* (az 310 ns, track 360 ns, strobe 435 ns) and, after an improvement, second trial on A (az 460 ns, track 510 ns,
* strobe 585 ns).
Ven en_s 0 pwl(0 0 10n 0 10.3n {vdd})
Vaz az_s 0 pwl(0 0 160n 0 160.3n {vdd} 210n {vdd} 210.3n 0 310n 0 310.3n {vdd} 360n {vdd} 360.3n 0
+ 460n 0 460.3n {vdd} 510n {vdd} 510.3n 0)
Vtka trk_a_s 0 pwl(0 0 10n 0 10.3n {vdd} 160n {vdd} 160.3n 0 210n 0 210.3n {vdd} 260n {vdd} 260.3n 0 510n 0 510.3n {vdd} 560n {vdd} 560.3n 0)
Vtkb trk_b_s 0 pwl(0 0 10n 0 10.3n {vdd} 160n {vdd} 160.3n 0 210n 0 210.3n {vdd} 260n {vdd} 260.3n 0 360n 0 360.3n {vdd} 410n {vdd} 410.3n 0)
Vlat latch_s 0 pwl(0 0 435n 0 435.3n {vdd} 460n {vdd} 460.3n 0 585n 0 585.3n {vdd} 610n {vdd} 610.3n 0)
Ren en_s cal_en 200
Raz az_s az 200
Rtka trk_a_s trk_a 200
Rtkb trk_b_s trk_b 200
Rlat latch_s latch 200

* DETECTOR OUTPUT
* Off (grounded) until cal_en rises, then the start code's level. The code steps at the start of each trial period,
* by rise1 and then rise2 more.
Vlevel src 0 pwl(0 0 10n 0 20n {level} 310n {level} 311n {level+rise1} 460n {level+rise1} 461n {level+rise1+rise2})
Ro src rect 4k
XCr rect 0 cap_cmim w=16u l=16u
Cwr rect 0 10f

* HOLDS
* Same track switches, inverters and capacitors as the detector's.
XMtia trk_ab trk_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMtib trk_ab trk_a 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMtic trk_bb trk_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMtid trk_bb trk_b 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMta rect trk_a hold_a 0 sg13_lv_nmos w=2u l=0.13u
XMtb rect trk_b hold_b 0 sg13_lv_nmos w=2u l=0.13u
XMtap rect trk_ab hold_a vdd sg13_lv_pmos w=8u l=0.13u
XMtbp rect trk_bb hold_b vdd sg13_lv_pmos w=8u l=0.13u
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

* Every vector is made before the first run, so that it outlives the run's plot.
let lo = 0
let hi = 0
let mid = 0
let step = 0
let first = 0
let first_abs = 0
let second = 0
let second_abs = 0
let first_improved = 1

* FIRST DECISION
* The trial sits on B, so a rise reads as "improved" when cmp is low.
let lo = -8e-3
let hi = 8e-3
while step < 10
  let mid = (lo + hi) / 2
  alterparam rise1 = $&mid
  reset
  tran 0.5n 462n
  meas tran decision find v(cmp) at=459n
  meas tran supply find v(vdd) at=459n
  if decision < supply / 2
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let first = 1000 * (lo + hi) / 2
let first_abs = abs(first)
echo first_offset_mv = $&first
echo first_offset_abs_mv = $&first_abs

* SECOND DECISION
* The first trial rises 5 mV, well clear of the offset, so the trial moves to A and reads "improved" when cmp is high.
alterparam rise1 = 5e-3
let lo = -8e-3
let hi = 8e-3
let step = 0
while step < 10
  let mid = (lo + hi) / 2
  alterparam rise2 = $&mid
  reset
  tran 0.5n 612n
  meas tran early find v(cmp) at=459n
  meas tran decision find v(cmp) at=609n
  meas tran supply find v(vdd) at=609n
  if early > supply / 2
    let first_improved = 0
  end
  if decision > supply / 2
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let second = 1000 * (lo + hi) / 2
let second_abs = abs(second)
echo second_offset_mv = $&second
echo second_offset_abs_mv = $&second_abs
echo first_trial_improved = $&first_improved
.endc
.end
