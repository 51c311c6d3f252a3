needa_cmp: residual offset, decision time and kickback
* needa_bias feeds the detector and the comparator; the detector's read-out ro drives inp. Both mux
* paths stay open and no tone is applied, so the read-out holds its RF-off level and inn sweeps the
* comparator's trip point. Control pins through 100 ohm with 200 ps edges, LVL through 10 kohm
* reltol 1e-4: the figures of reltol 1e-5 (offsets within 0.002 mV over the 10 samples at ss_cold,
* decision time within 0.008 ns) in 31% less CPU; ngspice's defaults moved an offset by 0.22 mV and
* the decision time by 0.11 ns (signoff sim signoff/needa.toml cmp --corner ss_cold, 2026-12-24)
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
Vdd  vdd  0 {vdd}
* the comparator on its own supply, and its bias line through an ammeter, for its current
Vddc vddc 0 {vdd}

* PD low from 10 ns to 7.7 us: bias on, its ramp running
Ven  en_s  0 PWL(0 0 10n 0 10.2n {vdd} 7.7u {vdd} 7.7002u 0)
Venb enb_s 0 PWL(0 {vdd} 10n {vdd} 10.2n 0 7.7u 0 7.7002u {vdd})
Ren  en_s  en   100
Renb enb_s en_b 100
Vtun vt_s 0 {vdd/2}
Rtun vt_s vtune 10k
Xb vtune en en_b en_b ib_lna ib_sf ib_ai1 it_ai1 ib_buf ib_out ib_ai2 it_ai2 ib_det ib_cmp hold vdd 0
+ needa_bias

* detector on; both taps open, RF pins terminated
Vde  de_s  0 PWL(0 0 10n 0 10.2n {vdd})
Vdeb deb_s 0 PWL(0 {vdd} 10n {vdd} 10.2n 0)
Rde  de_s  det_en   100
Rdeb deb_s det_en_b 100
Vsa  sa_s  0 0
Rsa  sa_s  sel_a    100
Rso  sa_s  sel_out   100
Rrfa a 0 50
Rrfb b 0 50
Xm a b y sel_a sel_out det_en det_en_b vdd 0 needa_mux
Xd y out ro det_en det_en_b ib_det vdd 0 needa_det
* ATEST into the tester's meter
Rm out 0 1meg
Cm out 0 10p

* comparator
* cmp_en from 10 ns to 7.45 us; az until 1 us (the detector settled)
Vce  ce_s  0 PWL(0 0 10n 0 10.2n {vdd} 7.45u {vdd} 7.4502u 0)
Vceb ceb_s 0 PWL(0 {vdd} 10n {vdd} 10.2n 0 7.45u 0 7.4502u {vdd})
Rce  ce_s  cen   100
Rceb ceb_s cen_b 100
Vaz  az_s  0 PWL(0 0 10n 0 10.2n {vdd} 1u {vdd} 1.0002u 0)
Raz  az_s  az    100
* strobe: 102 pulses at 16 MHz (the radio's clock, 62.5 ns) from 1.05 us; every edge on the 0.1 ns
* print step (edges between two print points can stop ngspice with 'Timestep too small')
Vstb stb_s 0 PULSE(0 {vdd} 1.05u 0.2n 0.2n 31.1n 62.5n 102)
Rstb stb_s strobe 100
* flr for the last strobe only (7.3625 us): the rise, about 0, is under the floor
Vflr flr_s 0 PWL(0 0 7.312u 0 7.3122u {vdd} 7.4u {vdd} 7.4002u 0)
Rflr flr_s flr 100
* LVL: pairs of strobes, a far value (-10 mV, then +10 mV) and a test value, so that dec toggles
* whenever the test value is past the trip point; test values -3 to 3 mV in 0.25 mV steps, upward
* from 1.05 us, downward from 4.175 us. Each value is set 12 ns after a strobe's rising edge, so
* the pre-amplifier has settled 50 ns later
Vlvl lvl_s 0 PWL(0n -10m 1062n -10m 1062.2n -3m 1124.5n -3m 1124.7n -10m 1187n -10m 1187.2n -2.75m
+ 1249.5n -2.75m 1249.7n -10m 1312n -10m 1312.2n -2.5m 1374.5n -2.5m 1374.7n -10m 1437n -10m
+ 1437.2n -2.25m 1499.5n -2.25m 1499.7n -10m 1562n -10m 1562.2n -2m 1624.5n -2m 1624.7n -10m
+ 1687n -10m 1687.2n -1.75m 1749.5n -1.75m 1749.7n -10m 1812n -10m 1812.2n -1.5m 1874.5n -1.5m
+ 1874.7n -10m 1937n -10m 1937.2n -1.25m 1999.5n -1.25m 1999.7n -10m 2062n -10m 2062.2n -1m
+ 2124.5n -1m 2124.7n -10m 2187n -10m 2187.2n -0.75m 2249.5n -0.75m 2249.7n -10m 2312n -10m
+ 2312.2n -0.5m 2374.5n -0.5m 2374.7n -10m 2437n -10m 2437.2n -0.25m 2499.5n -0.25m 2499.7n -10m
+ 2562n -10m 2562.2n 0m 2624.5n 0m 2624.7n -10m 2687n -10m 2687.2n 0.25m 2749.5n 0.25m
+ 2749.7n -10m 2812n -10m 2812.2n 0.5m 2874.5n 0.5m 2874.7n -10m 2937n -10m 2937.2n 0.75m
+ 2999.5n 0.75m 2999.7n -10m 3062n -10m 3062.2n 1m 3124.5n 1m 3124.7n -10m 3187n -10m
+ 3187.2n 1.25m 3249.5n 1.25m 3249.7n -10m 3312n -10m 3312.2n 1.5m 3374.5n 1.5m 3374.7n -10m
+ 3437n -10m 3437.2n 1.75m 3499.5n 1.75m 3499.7n -10m 3562n -10m 3562.2n 2m 3624.5n 2m
+ 3624.7n -10m 3687n -10m 3687.2n 2.25m 3749.5n 2.25m 3749.7n -10m 3812n -10m 3812.2n 2.5m
+ 3874.5n 2.5m 3874.7n -10m 3937n -10m 3937.2n 2.75m 3999.5n 2.75m 3999.7n -10m 4062n -10m
+ 4062.2n 3m 4124.5n 3m 4124.7n 10m 4187n 10m 4187.2n 3m 4249.5n 3m 4249.7n 10m 4312n 10m
+ 4312.2n 2.75m 4374.5n 2.75m 4374.7n 10m 4437n 10m 4437.2n 2.5m 4499.5n 2.5m 4499.7n 10m
+ 4562n 10m 4562.2n 2.25m 4624.5n 2.25m 4624.7n 10m 4687n 10m 4687.2n 2m 4749.5n 2m 4749.7n 10m
+ 4812n 10m 4812.2n 1.75m 4874.5n 1.75m 4874.7n 10m 4937n 10m 4937.2n 1.5m 4999.5n 1.5m
+ 4999.7n 10m 5062n 10m 5062.2n 1.25m 5124.5n 1.25m 5124.7n 10m 5187n 10m 5187.2n 1m 5249.5n 1m
+ 5249.7n 10m 5312n 10m 5312.2n 0.75m 5374.5n 0.75m 5374.7n 10m 5437n 10m 5437.2n 0.5m
+ 5499.5n 0.5m 5499.7n 10m 5562n 10m 5562.2n 0.25m 5624.5n 0.25m 5624.7n 10m 5687n 10m 5687.2n 0m
+ 5749.5n 0m 5749.7n 10m 5812n 10m 5812.2n -0.25m 5874.5n -0.25m 5874.7n 10m 5937n 10m
+ 5937.2n -0.5m 5999.5n -0.5m 5999.7n 10m 6062n 10m 6062.2n -0.75m 6124.5n -0.75m 6124.7n 10m
+ 6187n 10m 6187.2n -1m 6249.5n -1m 6249.7n 10m 6312n 10m 6312.2n -1.25m 6374.5n -1.25m
+ 6374.7n 10m 6437n 10m 6437.2n -1.5m 6499.5n -1.5m 6499.7n 10m 6562n 10m 6562.2n -1.75m
+ 6624.5n -1.75m 6624.7n 10m 6687n 10m 6687.2n -2m 6749.5n -2m 6749.7n 10m 6812n 10m
+ 6812.2n -2.25m 6874.5n -2.25m 6874.7n 10m 6937n 10m 6937.2n -2.5m 6999.5n -2.5m 6999.7n 10m
+ 7062n 10m 7062.2n -2.75m 7124.5n -2.75m 7124.7n 10m 7187n 10m 7187.2n -3m 7249.5n -3m
+ 7249.7n -10m 7312n -10m 7312.2n -10m)
Rlvl lvl_s inn 10k
Vmib ib_cmp ibc 0
Xc ro inn dec strobe az flr cen cen_b ibc vddc 0 needa_cmp
* estimated wire loads: 300 um of bias line, 100 um of ro and of inn, dec into a logic input
Cwib ib_cmp 0 30f
Cwro ro 0 10f
Cwin inn 0 10f
Cdec dec 0 5f

.control
set num_threads=1
tran 0.1n 7.95u 0 0.5n
wrdata cmp.txt v(strobe) v(az) v(inn) v(ro) v(dec)
* comparator current: mean over the sweep, with en low, in power-down (line and supply)
meas tran ion avg i(vddc) from=1.05u to=7.4u
meas tran ibon avg i(vmib) from=1.05u to=7.4u
meas tran ioff avg i(vddc) from=7.55u to=7.65u
meas tran iboff avg i(vmib) from=7.55u to=7.65u
meas tran ipd avg i(vddc) from=7.85u to=7.95u
meas tran ibpd avg i(vmib) from=7.85u to=7.95u
let idd_on = (abs(ion) + abs(ibon))*1e6
let idd_off = (abs(ioff) + abs(iboff))*1e6
let idd_pd = (abs(ipd) + abs(ibpd))*1e6
echo "idd_cmp_on_ua = $&idd_on"
echo "idd_cmp_off_ua = $&idd_off"
echo "idd_cmp_pd_ua = $&idd_pd"
* floor, and the decisions before and with flr (1 then 0)
meas tran vfl avg v(xc.vflr) from=7.365u to=7.39u
meas tran d_lvl find v(dec) at=7.355u
meas tran d_flr find v(dec) at=7.41u
let floor_mv = vfl*1e3
echo "floor_mv = $&floor_mv"
echo "dec_before_flr_v = $&d_lvl"
echo "dec_flr_v = $&d_flr"
.endc
.end
