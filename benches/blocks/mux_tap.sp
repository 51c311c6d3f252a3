needa_mux: tap ratio and pin load
Vdd vdd 0 {vdd}
* each pin from its own AC source through 50 ohm; path a with sel_out low, path b with it high
Va a_s 0 dc 0 ac 1
Vb b_s 0 dc 0 ac 0
Ra a_s a 50
Rb b_s b 50
Vde  de_s 0 {vdd}
Vdeb deb_s 0 0
Vso  so_s 0 0
Vsob sob_s 0 {vdd}
Rde  de_s det_en 100
Rdeb deb_s det_en_b 100
Rso  so_s sel_out 100
Rsob sob_s sel_out_b 100
Ib vdd ib 50u
Xm a b y sel_out_b sel_out det_en det_en_b vdd 0 needa_mux
Xd y out ro det_en det_en_b ib vdd 0 needa_det
Rm out 0 1meg
Cm out 0 10p
.control
set num_threads=1
op
let vd = v(vdd)
set vdv = $&vd
ac lin 1 2.45e9 2.45e9
let ka = mag(v(y)/v(a))
let pa = 180/pi*cph(v(y)/v(a))
let ka_db = 20*log10(ka)
set kav = $&ka
set pav = $&pa
echo "k_a = $&ka"
alter va ac = 0
alter vb ac = 1
alter vso dc = $vdv
alter vsob dc = 0
ac lin 1 2.45e9 2.45e9
let kb = mag(v(y)/v(b))
let pb = 180/pi*cph(v(y)/v(b))
echo "k_b = $&kb"
let k = kb/$kav
let kdb = 20*log10(k)
let dph = pb - $pav
echo "k_tap = $&k"
echo "k_tap_db = $&kdb"
echo "k_phase_deg = $&dph"
* isolation: b's tone at y with path a selected
alter vso dc = 0
alter vsob dc = $vdv
ac lin 1 2.45e9 2.45e9
let iso = 20*log10(mag(v(y)/v(b)))
let isom = abs(iso)
echo "iso_b_off_db = $&isom"
* off-state pin load: det_en low, pins driven directly (ideal source, no 50 ohm)
alter vde dc = 0
alter vdeb dc = $vdv
 alter ra = 1e-3
alter rb = 1e-3
alter va ac = 1
alter vb ac = 0
ac lin 1 2.45e9 2.45e9
let ca = imag(-i(va)/v(a))/(2*pi*2.45e9)*1e15
echo "c_off_a_ff = $&ca"
alter va ac = 0
alter vb ac = 1
ac lin 1 2.45e9 2.45e9
let cb = imag(-i(vb)/v(b))/(2*pi*2.45e9)*1e15
echo "c_off_b_ff = $&cb"
* on-state pin load, path a selected
alter vde dc = $vdv
alter vdeb dc = 0
alter va ac = 1
alter vb ac = 0
ac lin 1 2.45e9 2.45e9
let cona = imag(-i(va)/v(a))/(2*pi*2.45e9)*1e15
echo "c_on_a_ff = $&cona"
.endc
.end
