needa_ctrl: mapped cells against the equations, then one level search

Vdd vdd 0 {vdd}
Xdut pd test g1 g0 hold alc clk dec en en_b en_g0 en_g0_b en_g1 en_g1_b det_en det_en_b sel_a sel_out
+ run_b cmp_en cmp_en_b az flr strobe vdd 0 needa_ctrl

* Mode logic: twelve 20 ns slots with ALC low and CLK running, then a search from ALC's rising
* edge at 330 ns. Each output is sampled and counted wrong unless it lies within 10% of the rail
* that the equations give.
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

* CLK at 16 MHz from 10 ns: rising edges at 10 + 62.5k ns, high for 31.1 ns. Every edge of the
* bench lies on the 0.1 ns print step (an edge between two steps stops ngspice, failure note 65)
Vclk clk_s 0  pulse(0 {vdd} 10n 0.2n 0.2n 31.1n 62.5n)
Rclk clk_s clk 100
* ALC rises at 330 ns, with CLK high: the gated clock's first edge is at 385 ns, the search's
* first clock at 510 ns, and its clock k at 510 + 62.5k ns. The strobes rise at CLK's falling
* edges in clocks 11 (floor), 13 (G1) and 19 (G0), and dec is taken at the next rising edges,
* 1260, 1385 and 1760 ns: a carrier, G1 kept (rise under LVL), G0 dropped: code 2
Valc alc_s 0  pwl(0 0 330n 0 330.2n {vdd})
Vdec dec_s 0  pwl(0 {vdd} 1277.5n {vdd} 1277.7n 0 1637.5n 0 1637.7n {vdd})
Ralc alc_s alc 100
Rdec dec_s dec 100

* Loads: each output drives an enable line of about 0.5 pF.
Cen      en        0 0.5p
Cenb     en_b      0 0.5p
Cg0      en_g0     0 0.5p
Cg0b     en_g0_b   0 0.5p
Cg1      en_g1     0 0.5p
Cg1b     en_g1_b   0 0.5p
Cdet     det_en    0 0.5p
Cdetb    det_en_b  0 0.5p
Csela    sel_a     0 0.5p
Csel     sel_out   0 0.5p
Crunb    run_b     0 0.5p
Ccmp     cmp_en    0 0.5p
Ccmpb    cmp_en_b  0 0.5p
Caz      az        0 0.5p
Cflr     flr       0 0.5p
Cstb     strobe    0 0.5p

.control
set num_threads=1
tran 0.1n 2u 0 1n
let vhalf = v(vdd)[0]/2
* supply current 60 ns after the last edge of the mode pins (220 ns), when the 0.5 pF lines have
* settled; CLK still runs into the clock gate
meas tran idd_static avg i(Vdd) from=280n to=300n
* TEST falling to sel_out rising (60 ns), both at half supply
meas tran t_sel trig v(test) val=$&vhalf fall=1 targ v(sel_out) val=$&vhalf rise=1
* ALC rising to cmp_en falling: the search's end, the code held
meas tran t_level trig v(alc) val=$&vhalf rise=1 targ v(cmp_en) val=$&vhalf fall=1
let idd_na = abs(idd_static)*1e9
let t_sel_ns = t_sel*1e9
let t_level_ns = t_level*1e9
echo "t_sel_ns = $&t_sel_ns"
echo "idd_static_na = $&idd_na"
echo "t_level_ns = $&t_level_ns"
linearize v(vdd) v(en) v(en_b) v(en_g0) v(en_g0_b) v(en_g1) v(en_g1_b) v(det_en) v(det_en_b)
+ v(sel_a) v(sel_out) v(cmp_en) v(cmp_en_b) v(az) v(flr) v(strobe)

* Expected levels per check, first the twelve slots (sampled 1 ns before each ends), then the
* search: auto-zero (700 ns), first look at code 2 (1137.5), floor strobe (1237.5), G1 strobe
* (1362.5), G0 trial (1537.5), G0 strobe (1737.5), code held (1887.5)
compose t_ns      values 19 39 59 79 99 119 139 159 179 199 219 239 700 1137.5 1237.5 1362.5 1537.5 1737.5 1887.5
compose x_en      values 0  1  1  1  1  1   1   0   0   1   1   1   1   1    1    1    1    1    1
compose x_en_g0   values 0  0  1  0  1  1   1   0   0   1   1   1   0   0    0    0    1    1    0
compose x_en_g1   values 0  0  0  1  1  1   1   0   0   1   1   1   1   1    1    1    1    1    1
compose x_det_en  values 0  0  1  0  1  0   1   0   0   0   1   0   1   1    1    1    1    1    0
compose x_cmp_en  values 0  0  0  0  0  0   0   0   0   0   0   0   1   1    1    1    1    1    0
compose x_sel_out values 0  0  0  1  1  0   0   0   0   0   0   1   0   1    1    1    1    1    1
compose x_sel_a   values 1  1  1  0  0  1   1   1   1   1   1   0   0   0    0    0    0    0    0
compose x_az      values 0  0  0  0  0  0   0   0   0   0   0   0   1   0    0    0    0    0    0
compose x_flr     values 0  0  0  0  0  0   0   0   0   0   0   0   0   1    1    0    0    0    0
compose x_strobe  values 0  0  0  0  0  0   0   0   0   0   0   0   0   0    1    1    0    1    0

let vdd_v = v(vdd)[0]
let lo = 0.1*vdd_v
let hi = 0.9*vdd_v
let wrong = 0
let checks = 0
let k = 0
let n = length(t_ns)
while k < n
  * on the 0.1 ns grid of linearize
  let idx = t_ns[k]*10
  * outputs with a complement
  foreach o en en_g0 en_g1 det_en cmp_en
    let want = x_{$o}[k]
    let vt = v({$o})[idx]
    let vc = v({$o}_b)[idx]
    if want > 0.5
      if vt < hi
        let wrong = wrong + 1
        echo "wrong: check $&k $o = $&vt V, expected high"
      end
      if vc > lo
        let wrong = wrong + 1
        echo "wrong: check $&k {$o}_b = $&vc V, expected low"
      end
    else
      if vt > lo
        let wrong = wrong + 1
        echo "wrong: check $&k $o = $&vt V, expected low"
      end
      if vc < hi
        let wrong = wrong + 1
        echo "wrong: check $&k {$o}_b = $&vc V, expected high"
      end
    end
    let checks = checks + 2
  end
  * outputs on their own
  foreach o sel_out sel_a az flr strobe
    let want = x_{$o}[k]
    let vt = v({$o})[idx]
    if want > 0.5
      if vt < hi
        let wrong = wrong + 1
        echo "wrong: check $&k $o = $&vt V, expected high"
      end
    else
      if vt > lo
        let wrong = wrong + 1
        echo "wrong: check $&k $o = $&vt V, expected low"
      end
    end
    let checks = checks + 1
  end
  let k = k + 1
end

echo "checks = $&checks"
echo "wrong_levels = $&wrong"
.endc
.end
