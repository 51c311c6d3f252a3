needa_ai: impedance at port p
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
* bias lines at needa_bias's nominal 50 uA, VTUNE mid-scale
Iib ib 0 50u
Iit vdd it 50u
* p DC-blocked by 10 pF as in the stage; 1 A of AC into p gives Z = v(p)
Cbl pin p 10p
Iac 0 pin dc 0 ac 1
Rdc pin 0 1e9
Xai p en en_b ib it vdd 0 needa_ai
.control
set num_threads=1
op
echo "v_p = $&v(p)"
echo "v_x = $&v(xai.x)"
let hr = $&v(vdd) - v(xai.x)
echo "margin_x = $&hr"
ac dec 50 1e8 3e10
let z = v(p)
let zl = imag(z)/(2*pi*frequency)
let q = imag(z)/real(z)
meas ac l_h find zl at=2.45e9
meas ac q_m find q at=2.45e9
let rz = real(z)
meas ac rez_245_ohm find rz at=2.45e9
meas ac srf_hz when q=0 fall=1
let rmin = vecmin(real(z))
echo "re_min_ohm = $&rmin"
let lnh = l_h*1e9
echo "l_nh = $&lnh"
echo "q_245 = $&q_m"
.endc
.end
