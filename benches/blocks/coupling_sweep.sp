cutring coupling sweep, lo_ft against a capacitor from gn to mxp alone
.include $ROOT/cells/cutring.sp
.param fbb=150e6 flo=5.8e9 pin_dbm=-15 lo_dbm=3 coupling_ff=0
.param en_in0=0 en_in1=0 ten=1n sequenced=0
.include $ROOT/benches/fixture.sp

* BASEBAND FROM A FLOATING 100 OHM SOURCE
vbb bb_s1 bb_s2 sin(0 {sqrt(8*100*1e-3*10**(pin_dbm/10))} {fbb})
rbb1 bb_s1 bbp 50
rbb2 bb_s2 bbn 50

* ONE-SIDED COUPLING
* ngspice joins a top-level card to the flattened names of inner nets, so cells/ stays as it is.
c_sweep xdut.xcore.gn xdut.xcore.mxp {coupling_ff*1e-15}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)
* The values must match the post script's --coupling-ff.
let k = 0
foreach coupling 0 0.5 1 2 4
  let k = k + 1
  alterparam coupling_ff=$coupling
  reset
  tran 1p 50n 10n 2p
  let out = v(outp) - v(outn)
  linearize out
  wrdata sweep_{$&k}.txt out
  destroy all
end
.endc
.end
