cutring burst bench, wake-up from sleep with an AC-coupled baseband driver
.include $ROOT/cells/cutring.sp
.param fbb=150e6 flo=5.8e9 pin_dbm=-15 lo_dbm=3
.param en_in0={vdd} en_in1=0 ten=20n
.include $ROOT/benches/fixture.sp

* BASEBAND FROM A 100 OHM SOURCE, AC-COUPLED WITH 1 NF A SIDE
* The driver's common mode is ground. The operating point is taken asleep, so the coupling
* capacitors start charged to the sleep level of vcm.
vbbp bb_s1 0 sin(0 {sqrt(2*100*1e-3*10**(pin_dbm/10))} {fbb})
vbbn bb_s2 0 sin(0 {-sqrt(2*100*1e-3*10**(pin_dbm/10))} {fbb})
rbb1 bb_s1 bb_c1 50
rbb2 bb_s2 bb_c2 50
cac1 bb_c1 bbp 1n
cac2 bb_c2 bbn 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(en)
tran 1p 340n 0 2p
let out = v(outp) - v(outn)
let en = v(en)
linearize out en
wrdata burst.txt out en
destroy all
* Settled reference: the same bench with en high from the operating point.
alterparam en_in0=0
reset
tran 1p 50n 10n 2p
let out = v(outp) - v(outn)
linearize out
wrdata burst_ref.txt out
.endc
.end
