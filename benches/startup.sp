NEEDA startup: bias start-up
.include cells/needa.spice
* chip A: VDD ramps over 10 us with PD low, then a PD pulse from 12 to 13 us
XA rfa_in rfa_out pda g1a g0a testa vtunea atesta alca clka lvla vdda 0 needa_amp
* chip B: full supply, forced into its operating state by .ic on the core's gate lines
XB rfb_in rfb_out pdb g1b g0b testb vtuneb atestb alcb clkb lvlb vddb 0 needa_amp
Vdda vdda 0 pwl(0 0 10u {vdd})
Vddb vddb 0 {vdd}
Vpda pda_s 0 pwl(0 0 12u 0 12.0002u {vdd} 13u {vdd} 13.0002u 0)
Vpdb pdb_s 0 0
Vg1 g1_s 0 {vdd}
Vg0 g0_s 0 {vdd}
Vtest test_s 0 0
Vvt vtune_s 0 {vdd/2}
* each chip's tester: digital pins through 100 ohm, VTUNE through 10 kohm, 50 ohm RF ports,
* ATEST into 1 Mohm || 10 pF
Rpda pda_s pda 100
Rpdb pdb_s pdb 100
Rg1a g1_s g1a 100
Rg1b g1_s g1b 100
Rg0a g0_s g0a 100
Rg0b g0_s g0b 100
Rtsa test_s testa 100
Rtsb test_s testb 100
Rvta vtune_s vtunea 10k
Rvtb vtune_s vtuneb 10k
* no search: ALC and CLK low through 100 ohm, LVL through 10 kohm, so both chips are the top with the
* logic specialised to ALC low
Ralca alca 0 100
Ralcb alcb 0 100
Rclka clka 0 100
Rclkb clkb 0 100
Rlvla lvla 0 10k
Rlvlb lvlb 0 10k
Rsa rfa_in 0 50
Rla rfa_out 0 50
Rsb rfb_in 0 50
Rlb rfb_out 0 50
Rma atesta 0 1meg
Cma atesta 0 10p
Rmb atestb 0 1meg
Cmb atestb 0 10p
.ic v(xb.xana.xbias.vgn)=0.8 v(xb.xana.xbias.vgp)={vdd-1.25}
.control
set num_threads=1
save i(vdda) i(vddb) @m.xa.xana.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xb.xana.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
* step at most 5 ns: no tone, and every ratio within 1e-4 of the 2 ns run at tt
tran 2n 15u 0 5n
* chip A's core and supply currents after the ramp and after the PD release, each against chip B's
meas tran ca_ramp avg @m.xa.xana.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] from=11.5u to=12u
meas tran da_ramp avg i(vdda) from=11.5u to=12u
meas tran ca_pd avg @m.xa.xana.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] from=14.5u to=15u
meas tran da_pd avg i(vdda) from=14.5u to=15u
meas tran cb avg @m.xb.xana.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] from=14.5u to=15u
meas tran db avg i(vddb) from=14.5u to=15u
let r1 = ca_ramp/cb
let r2 = da_ramp/db
let r3 = ca_pd/cb
let r4 = da_pd/db
let rr = vector(4)
let rr[0] = r1
let rr[1] = r2
let rr[2] = r3
let rr[3] = r4
let rmin = vecmin(rr)
let rmax = vecmax(rr)
let cbu = cb*1e6
echo "i_core_forced_ua = $&cbu"
echo "ratio_core_ramp = $&r1"
echo "ratio_idd_ramp = $&r2"
echo "ratio_core_pd = $&r3"
echo "ratio_idd_pd = $&r4"
echo "ratio_min = $&rmin"
echo "ratio_max = $&rmax"
.endc
.end
