cutring sleep bench, supply current with en low and LO and baseband applied
.include $ROOT/cells/cutring.sp
.param fbb=150e6 flo=5.8e9 pin_dbm=-15 lo_dbm=3
.param en_in0={vdd} en_in1={vdd} ten=1n sequenced=0
.include $ROOT/benches/fixture.sp

* BASEBAND FROM A FLOATING 100 OHM SOURCE
vbb bb_s1 bb_s2 sin(0 {sqrt(8*100*1e-3*10**(pin_dbm/10))} {fbb})
rbb1 bb_s1 bbp 50
rbb2 bb_s2 bbn 50

.control
set num_threads=1
save i(vdd_rf) i(vdd_lo) i(vdd_lo_in) i(vdd_bias) i(vdd_refo)
* Taken from a transient, not the operating point.
tran 1p 30n
let i_vdd = -(i(vdd_rf) + i(vdd_lo) + i(vdd_lo_in) + i(vdd_bias))
let i_ref = -i(vdd_refo)
meas tran ivdd avg i_vdd from=10n to=30n
meas tran irefavg avg i_ref from=10n to=30n
let idd = (ivdd + irefavg) * 1e6
let idd_vdd = ivdd * 1e6
let idd_iref = irefavg * 1e6
echo "idd_ua = $&idd"
echo "idd_vdd_ua = $&idd_vdd"
echo "idd_iref_ua = $&idd_iref"
.endc
.end
