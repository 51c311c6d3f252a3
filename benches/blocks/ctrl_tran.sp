needa_ctrl: mapped cells against the equations

Vdd vdd 0 {vdd}
Xdut pd test g1 g0 hold en en_b en_g0 en_g0_b en_g1 en_g1_b det_en det_en_b sel_out sel_out_b run_b
+ vdd 0 needa_ctrl

* Twelve 20 ns slots, then 60 ns held for the static current. Each output is sampled 1 ns before
* its slot ends and counted wrong unless it lies within 10% of the rail that the equations give.
*
* slot     0  1  2  3  4  5  6  7  8  9 10 11
* PD       1  0  0  0  0  0  0  1  1  0  0  0
* TEST     0  0  1  0  1  0  1  1  0  0  1  0
* G1       0  0  0  1  1  1  1  1  1  1  1  1
* G0       0  0  1  0  1  1  1  1  1  1  1  1
* sel_out  0  0  0  1  1  0  0  0  0  0  0  1   (TEST falls at 60, 100 and 220 ns with PD low)
* digital pins: PWL behind 100 ohm, 200 ps edges at the slot boundaries
Vpd  pd_s 0   pwl(0 {vdd} 20n {vdd} 20.2n 0 140n 0 140.2n {vdd} 180n {vdd} 180.2n 0)
Vtst tst_s 0  pwl(0 0 40n 0 40.2n {vdd} 60n {vdd} 60.2n 0 80n 0 80.2n {vdd} 100n {vdd} 100.2n 0
+ 120n 0 120.2n {vdd} 160n {vdd} 160.2n 0 200n 0 200.2n {vdd} 220n {vdd} 220.2n 0)
Vg1  g1_s 0   pwl(0 0 60n 0 60.2n {vdd})
Vg0  g0_s 0   pwl(0 0 40n 0 40.2n {vdd} 60n {vdd} 60.2n 0 80n 0 80.2n {vdd})
* hold settled, as needa_bias gives it: the complement of PD
Vhld hld_s 0  pwl(0 0 20n 0 20.2n {vdd} 140n {vdd} 140.2n 0 180n 0 180.2n {vdd})
Rhld hld_s hold 100
Rpd  pd_s pd 100
Rtst tst_s test 100
Rg1  g1_s g1 100
Rg0  g0_s g0 100

* Loads: each output drives an enable line of about 0.5 pF.
Cen      en        0 0.5p
Cenb     en_b      0 0.5p
Cg0      en_g0     0 0.5p
Cg0b     en_g0_b   0 0.5p
Cg1      en_g1     0 0.5p
Cg1b     en_g1_b   0 0.5p
Cdet     det_en    0 0.5p
Cdetb    det_en_b  0 0.5p
Csel     sel_out   0 0.5p
Cselb    sel_out_b 0 0.5p
Crunb    run_b     0 0.5p

.control
set num_threads=1
tran 20p 300n
let vhalf = v(vdd)[0]/2
* static supply current 60 ns after the last edge (220 ns), when the 0.5 pF lines have settled
meas tran idd_static avg i(Vdd) from=280n to=300n
* TEST falling to sel_out rising (60 ns), both at half supply
meas tran t_sel trig v(test) val=$&vhalf fall=1 targ v(sel_out) val=$&vhalf rise=1
let idd_na = abs(idd_static)*1e9
let t_sel_ns = t_sel*1e9
echo "t_sel_ns = $&t_sel_ns"
echo "idd_static_na = $&idd_na"
linearize v(pd) v(test) v(vdd) v(en) v(en_b) v(en_g0) v(en_g0_b) v(en_g1) v(en_g1_b) v(det_en) v(det_en_b) v(sel_out) v(sel_out_b)

* Expected levels of the true outputs per slot (the table above); each *_b is the complement.
compose x_en      values 0 1 1 1 1 1 1 0 0 1 1 1
compose x_en_g0   values 0 0 1 0 1 1 1 0 0 1 1 1
compose x_en_g1   values 0 0 0 1 1 1 1 0 0 1 1 1
compose x_det_en  values 0 0 1 0 1 0 1 0 0 0 1 0
compose x_sel_out values 0 0 0 1 1 0 0 0 0 0 0 1

let vdd_v = v(vdd)[0]
let lo = 0.1*vdd_v
let hi = 0.9*vdd_v
let wrong = 0
let checks = 0
let k = 0
while k < 12
  * 1 ns before the slot ends, on the 20 ps grid of linearize
  let idx = (20*k + 19)*50
  foreach o en en_g0 en_g1 det_en sel_out
    let want = x_{$o}[k]
    let vt = v({$o})[idx]
    let vc = v({$o}_b)[idx]
    if want > 0.5
      if vt < hi
        let wrong = wrong + 1
        echo "wrong: slot $&k $o = $&vt V, expected high"
      end
      if vc > lo
        let wrong = wrong + 1
        echo "wrong: slot $&k {$o}_b = $&vc V, expected low"
      end
    else
      if vt > lo
        let wrong = wrong + 1
        echo "wrong: slot $&k $o = $&vt V, expected low"
      end
      if vc < hi
        let wrong = wrong + 1
        echo "wrong: slot $&k {$o}_b = $&vc V, expected high"
      end
    end
    let checks = checks + 2
  end
  let k = k + 1
end

echo "checks = $&checks"
echo "wrong_levels = $&wrong"
.endc
.end
