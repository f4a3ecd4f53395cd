cutring model fit, the core with its bias and baseband blocks and lo_x from a trapezoid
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
xrefd ref_d ref_d vdd_bench vdd_bench sg13_lv_pmos w=80u l=2u ng=8
xrefo iref ref_d vdd_bench vdd_bench sg13_lv_pmos w=80u l=2u ng=8

* LO_X AS THE LO PATH DRIVES IT
* A trapezoid with the levels and edges that the LO path gives lo_x at this corner (ports.sp), from a low
* impedance, so the conversion gain is taken with the real drive and without the chain's own response.
.param lo_low=0 lo_high={vdd} lo_edge=25p
vlo lo_x 0 pulse({lo_low} {lo_high} 0 {lo_edge} {lo_edge} {0.5/flo-lo_edge} {1/flo})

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
save v(outp) v(outn) v(bbp) v(bbn) v(bb_s1)

* SMALL SIGNAL
tran 1p 30n 10n 2p
let out = v(outp) - v(outn)
let bbin = v(bbp) - v(bbn)
let ibb = (v(bb_s1) - v(bbp)) / 50
linearize out bbin ibb
wrdata core_low.txt out bbin ibb
destroy all

* NEAR COMPRESSION AND PAST IT
alterparam pin_dbm=-5
reset
tran 1p 30n 10n 2p
let out = v(outp) - v(outn)
let bbin = v(bbp) - v(bbn)
let ibb = (v(bb_s1) - v(bbp)) / 50
linearize out bbin ibb
wrdata core_high.txt out bbin ibb
destroy all

alterparam pin_dbm=1
reset
tran 1p 30n 10n 2p
let out = v(outp) - v(outn)
let bbin = v(bbp) - v(bbn)
let ibb = (v(bb_s1) - v(bbp)) / 50
linearize out bbin ibb
wrdata core_top.txt out bbin ibb
.endc
.end
