cutring LO drive bench, gain at +3 and -6 dBm LO
.include $ROOT/cells/cutring.sp
.param fbb=150e6 flo=5.8e9 pin_dbm=-15 lo_dbm=3
.param en_in0=0 en_in1=0 ten=1n sequenced=0
.include $ROOT/benches/fixture.sp

* BASEBAND FROM A FLOATING 100 OHM SOURCE
vbb bb_s1 bb_s2 sin(0 {sqrt(8*100*1e-3*10**(pin_dbm/10))} {fbb})
rbb1 bb_s1 bbp 50
rbb2 bb_s2 bbn 50

* The internal step is held to 2 ps and the output grid is 1 ps. Against a 1 ps step the gain
* at slow_hot moved by 0.02 dB, at a third of the CPU time.
.tran 1p 50n 10n 2p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)
run
let out = v(outp) - v(outn)
linearize out
wrdata lodrive_hi.txt out
alterparam lo_dbm=-6
reset
run
let out = v(outp) - v(outn)
linearize out
wrdata lodrive_lo.txt out
.endc
.end
