NEEDA vtune: S21 against VTUNE
.include benches/needa_fixture.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd_s 0 0
Vtest test_s 0 0
Vg1 g1_s 0 {vdd}
Vg0 g0_s 0 {vdd}
Vvt vtune_s 0 {vdd/2}
* no search: ALC, CLK and LVL held low, so the top with the logic specialised to ALC low
Xdut rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss needa_amp
Valc alc_s 0 0
Vclk clk_s 0 0
Vlvl lvl_s 0 0
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
op
set vddval = $&v(vdd)
sp lin 3 2.4e9 2.5e9
let t = db(s_2_1[1])
set smid = $&t
alter vvt dc=0
sp lin 3 2.4e9 2.5e9
let t = db(s_2_1[1])
set s0 = $&t
alter vvt dc=$vddval
sp lin 3 2.4e9 2.5e9
let t = db(s_2_1[1])
set s1 = $&t
echo "s21_vtmid_db = $smid"
echo "s21_vt0_db = $s0"
echo "s21_vtvdd_db = $s1"
* up_db: the rise to the end that raises S21; down_db: the fall to the other, both magnitudes
let d0 = $s0 - $smid
let d1 = $s1 - $smid
if d0 > d1
  let up = d0
  let dn = -d1
else
  let up = d1
  let dn = -d0
end
echo "up_db = $&up"
echo "down_db = $&dn"
.endc
.end
