cutring core block bench, the core with its real bias and baseband blocks, lo_x from a sharp square
.include $ROOT/cells/cutring.sp
.param fbb=150e6 flo=5.8e9 pin_dbm=-15

* SUPPLIES
vdd_rf vdd_rf 0 {vdd}
vdd_lo vdd_lo 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* ENABLE AND REFERENCE
vdd_bench vdd_bench 0 {vdd}
ven en_in 0 0
xenp en en_in vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u
xenn en en_in 0 0 sg13_lv_nmos w=1u l=0.13u
iref_gen ref_d 0 50u
xrefd ref_d ref_d vdd_bench vdd_bench sg13_lv_pmos w=4u l=1u
xrefo iref ref_d vdd_bench vdd_bench sg13_lv_pmos w=4u l=1u

* LO_X FROM A SHARP SQUARE THROUGH KIT INVERTERS
* Stands in for the chain, so the core is judged apart from the LO path.
vlo lo0 0 pulse(0 {vdd} 0 15p 15p {0.5/flo-15p} {1/flo})
xi1p lo1 lo0 vdd_lo vdd_lo sg13_lv_pmos w=10u l=0.13u ng=4
xi1n lo1 lo0 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xi2p lo_x lo1 vdd_lo vdd_lo sg13_lv_pmos w=30u l=0.13u ng=8
xi2n lo_x lo1 0 0 sg13_lv_nmos w=12u l=0.13u ng=4

* BASEBAND FROM A FLOATING 100 OHM SOURCE
vbb bb_s1 bb_s2 sin(0 {sqrt(8*100*1e-3*10**(pin_dbm/10))} {fbb})
rbb1 bb_s1 bbp 50
rbb2 bb_s2 bbn 50

xbias iref en vcm vbn vbp vbuf vtail ena enb vdd_bias 0 cutring_bias
xbb bbp bbn vcm ena enb vdd_bias 0 cutring_bb
xcore lo_x vbn vbp vbuf vtail bbp bbn rfp rfn vdd_lo vdd_rf 0 cutring_core

* AC-COUPLED 100 OHM DIFFERENTIAL LOAD
cop rfp outp 10p
con rfn outn 10p
rload outp outn 100
rdcp outp 0 1meg
rdcn outn 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)
tran 1p 50n 10n
let out = v(outp) - v(outn)
linearize out
wrdata out.txt out
.endc
.end
