needa_det: square law through needa_mux
* tight tolerances: the readings are millivolt changes on a 0.9 V level
.options reltol=1e-5 vntol=1e-8 abstol=1e-14
Vdd vdd 0 {vdd}
* RF_IN from 50 ohm, read through path a. An AC run sets the tone for 3, 14.2 and 50 mV peak at
* in; each reading is the mean of out over the last 100 ns less the no-tone reading
Vrf rf_s 0 dc 0 ac 1 sin(0 0 2.45e9)
Rrf rf_s a 50
Rb  b 0 50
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
let o1dc = v(xd.o1)
let outdc = v(out)
let idd0 = -i(vdd)*1e6
echo "o1_dc_v = $&o1dc"
echo "out_dc_v = $&outdc"
echo "idd_det_ua = $&idd0"
ac lin 1 2.45e9 2.45e9
let g = mag(v(y))
let ka = mag(v(y))/mag(v(a))
echo "k_a = $&ka"
set gv = $&g
let va = 0/$gv
set vas = $&va
alter @vrf[sin] = [ 0 $vas 2.45e9 ]
tran 10p 800n 0 10p
meas tran rd avg v(out) from=700n to=800n
meas tran ymax max v(y) from=780n to=800n
meas tran ymin min v(y) from=780n to=800n
let ay = (ymax - ymin)/2
set rd_0 = $&rd
set ay_0 = $&ay
let va = 3e-3/$gv
set vas = $&va
alter @vrf[sin] = [ 0 $vas 2.45e9 ]
tran 10p 800n 0 10p
meas tran rd avg v(out) from=700n to=800n
meas tran ymax max v(y) from=780n to=800n
meas tran ymin min v(y) from=780n to=800n
let ay = (ymax - ymin)/2
set rd_1 = $&rd
set ay_1 = $&ay
let va = 14.2e-3/$gv
set vas = $&va
alter @vrf[sin] = [ 0 $vas 2.45e9 ]
tran 10p 800n 0 10p
meas tran rd avg v(out) from=700n to=800n
meas tran ymax max v(y) from=780n to=800n
meas tran ymin min v(y) from=780n to=800n
let ay = (ymax - ymin)/2
set rd_2 = $&rd
set ay_2 = $&ay
let va = 50e-3/$gv
set vas = $&va
alter @vrf[sin] = [ 0 $vas 2.45e9 ]
tran 10p 800n 0 10p
meas tran rd avg v(out) from=700n to=800n
meas tran ymax max v(y) from=780n to=800n
meas tran ymin min v(y) from=780n to=800n
meas tran rip pp v(out) from=700n to=800n
let ay = (ymax - ymin)/2
set rd_3 = $&rd
set ay_3 = $&ay
set rip_3 = $&rip
let r_0 = $rd_0
* the reading rises with the tone (out = VDD/2 + R_F (I_D - I_X)); changes as magnitudes
let d1 = abs($rd_1 - $rd_0)*1e3
let d2 = abs($rd_2 - $rd_0)*1e3
let d3 = abs($rd_3 - $rd_0)*1e3
let a1 = $ay_1*1e3
let a2 = $ay_2*1e3
let a3 = $ay_3*1e3
echo "read_off_v = $&r_0"
echo "a_in_3_mv = $&a1"
echo "a_in_14_mv = $&a2"
echo "a_in_50_mv = $&a3"
echo "dread_3_mv = $&d1"
echo "dread_14_mv = $&d2"
echo "dread_50_mv = $&d3"
* sensitivity: reading change for 14.2 mV peak at in (scaled from the measured peak)
let sens = d2*(14.2/a2)^2
echo "sens_mv = $&sens"
* square-law error at 3 and 50 mV, against the 14.2 mV point, in dB
let e1 = abs(10*log10((d1/a1^2)/(d2/a2^2)))
let e3 = abs(10*log10((d3/a3^2)/(d2/a2^2)))
let esq = max(e1, e3)
echo "sq_err_3_db = $&e1"
echo "sq_err_50_db = $&e3"
echo "sq_err_db = $&esq"
let ripmv = $rip_3*1e3
echo "ripple_50_mv = $&ripmv"
.endc
.end
