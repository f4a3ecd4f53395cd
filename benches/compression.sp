cutring compression bench, baseband stepped up
.include $ROOT/cells/cutring.sp
.param fbb=150e6 flo=5.8e9 pin_dbm=-15 lo_dbm=3
.param en_in0=0 en_in1=0 ten=1n sequenced=0
.include $ROOT/benches/fixture.sp

* BASEBAND FROM A FLOATING 100 OHM SOURCE
vbb bb_s1 bb_s2 sin(0 {sqrt(8*100*1e-3*10**(pin_dbm/10))} {fbb})
rbb1 bb_s1 bbp 50
rbb2 bb_s2 bbn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(rfp) v(rfn) v(xdut.xcore.bgp) v(xdut.xcore.bgn)
* The levels must match the post script's --levels.
let k = 0
foreach level -15 -9 -5 -2 0 2 4 6
  let k = k + 1
  alterparam pin_dbm=$level
  reset
  tran 1p 50n 10n 2p
  let out = v(outp) - v(outn)
  let dp = v(rfp)
  let dn = v(rfn)
  let gp = v(xdut.xcore.bgn)
  let gn = v(xdut.xcore.bgp)
  let dcm = (v(rfp) + v(rfn)) / 2
  linearize out dp dn gp gn dcm
  wrdata comp_{$&k}.txt out dp dn gp gn dcm
  destroy all
end
.endc
.end
