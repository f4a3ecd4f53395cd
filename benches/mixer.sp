cutring mixer bench, steady state from the operating point
.include $ROOT/cells/cutring.sp
.param fbb=150e6 flo=5.8e9 pin_dbm=-15 lo_dbm=3 tsettle=10n
.param en_in0=0 en_in1=0 ten=1n sequenced=0
.include $ROOT/benches/fixture.sp

* BASEBAND FROM A FLOATING 100 OHM SOURCE
vbb bb_s1 bb_s2 sin(0 {sqrt(8*100*1e-3*10**(pin_dbm/10))} {fbb})
rbb1 bb_s1 bbp 50
rbb2 bb_s2 bbn 50

* SWITCH REPLICAS
* Each has the size of its switch, the source and drain at vcm and the gate at its bias line, as a switch
* has when it is on. Copies of vcm, vbn and vbp keep the replicas from loading the macro.
evcm rep_cm 0 xdut.vcm 0 1
evbn rep_gn 0 xdut.vbn 0 1
evbp rep_gp 0 xdut.vbp 0 1
xvthn rep_cm rep_gn rep_cm 0 sg13_lv_nmos w=33u l=0.13u ng=11
xvthp rep_cm rep_gp rep_cm vdd_rf sg13_lv_pmos w=81u l=0.13u ng=27

* The internal step is held to 2 ps and the output grid is 1 ps. Against a 1 ps step the gain
* at slow_hot moved by 0.02 dB, at a third of the CPU time.
.tran 1p {tsettle+40n} {tsettle} 2p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* SWITCH THRESHOLDS
* Read from switch replicas at the operating point, because the extracted core renumbers its devices.
op
let vth_mn1 = @n.xvthn.nsg13_lv_nmos[vth]
let vth_mn2 = vth_mn1
let vth_mp1 = @n.xvthp.nsg13_lv_pmos[vth]
let vth_mp2 = vth_mp1
set vth_mn1 = $&vth_mn1
set vth_mn2 = $&vth_mn2
set vth_mp1 = $&vth_mp1
set vth_mp2 = $&vth_mp2

* TRANSIENT
save v(outp) v(outn) v(bbp) v(bbn) v(bb_s1) v(xdut.xcore.mxp) v(xdut.xcore.mxn) v(xdut.xcore.bgp) v(xdut.xcore.bgn) v(rfp) v(rfn) i(vdd_rf) i(vdd_lo) i(vdd_lo_in) i(vdd_bias)
save v(xdut.xcore.drv_n) v(xdut.xcore.drv_p) v(xdut.xcore.gn) v(xdut.xcore.gp) v(iref) i(vdd_refo)
run
let out = v(outp) - v(outn)
let bbin = v(bbp) - v(bbn)
let ibb = (v(bb_s1) - v(bbp)) / 50
let mxdiff = v(xdut.xcore.mxp) - v(xdut.xcore.mxn)
let gcm = (v(xdut.xcore.bgp) + v(xdut.xcore.bgn)) / 2
let gdiff = v(xdut.xcore.bgp) - v(xdut.xcore.bgn)
let dcm = (v(rfp) + v(rfn)) / 2
let rfdiff = v(rfp) - v(rfn)
let i_rf = -i(vdd_rf)
let i_lo = -i(vdd_lo)
let i_lo_in = -i(vdd_lo_in)
let i_bias = -i(vdd_bias)
let drv_n = v(xdut.xcore.drv_n)
let drv_p = v(xdut.xcore.drv_p)
let gn = v(xdut.xcore.gn)
let gp = v(xdut.xcore.gp)
let bb_p = v(bbp)
let bb_n = v(bbn)
let v_iref = v(iref)
let i_iref = -i(vdd_refo)
let vth_mn1 = 0*time + $vth_mn1
let vth_mn2 = 0*time + $vth_mn2
let vth_mp1 = 0*time + $vth_mp1
let vth_mp2 = 0*time + $vth_mp2
linearize out bbin ibb mxdiff gcm gdiff dcm rfdiff i_rf i_lo i_lo_in i_bias drv_n drv_p gn gp bb_p bb_n v_iref i_iref vth_mn1 vth_mn2 vth_mp1 vth_mp2
wrdata mixer.txt out bbin ibb mxdiff gcm gdiff dcm rfdiff i_rf i_lo i_lo_in i_bias drv_n drv_p gn gp bb_p bb_n v_iref i_iref vth_mn1 vth_mn2 vth_mp1 vth_mp2
.endc
.end
