cutring model fit, the whole macro in steady state with the LO at -6 dBm
.param fbb=150e6 flo=5.8e9 pin_dbm=-15 lo_dbm=-6

* SUPPLIES
vdd_rf vdd_rf 0 {vdd}
vdd_lo vdd_lo 0 {vdd}
vdd_lo_in vdd_lo_in 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* ENABLE FROM A KIT INVERTER
vdd_en vdd_en 0 {vdd}
ven en_in 0 0
xenp en en_in vdd_en vdd_en sg13_lv_pmos w=2u l=0.13u
xenn en en_in 0 0 sg13_lv_nmos w=1u l=0.13u

* REFERENCE CURRENT FROM A KIT PMOS MIRROR
vdd_ref vdd_ref 0 {vdd}
iref_gen ref_d 0 50u
xrefd ref_d ref_d vdd_ref vdd_ref sg13_lv_pmos w=80u l=2u ng=8
xrefo iref ref_d vdd_ref vdd_ref sg13_lv_pmos w=80u l=2u ng=8

* LO FROM 50 OHM
vlo lo_s 0 sin(0 {sqrt(8*50*1e-3*10**(lo_dbm/10))} {flo})
rlo lo_s lo 50

* BASEBAND FROM A FLOATING 100 OHM SOURCE
vbb bb_s1 bb_s2 sin(0 {sqrt(8*100*1e-3*10**(pin_dbm/10))} {fbb})
rbb1 bb_s1 bbp 50
rbb2 bb_s2 bbn 50

xdut vdd_rf vdd_lo vdd_lo_in vdd_bias 0 lo bbp bbn rfp rfn en iref cutring_rails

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
tran 1p 30n 10n 2p
let out = v(outp) - v(outn)
linearize out
wrdata low_lo.txt out
.endc
.end
