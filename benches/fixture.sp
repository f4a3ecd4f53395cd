* SUPPLY BRANCHES
vdd_rf vdd_rf 0 {vdd}
vdd_lo vdd_lo 0 {vdd}
vdd_lo_in vdd_lo_in 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* ENABLE FROM A KIT INVERTER
* en is the complement of en_in, which steps from en_in0 to en_in1 at ten. With sequenced=1 the bench
* drives en_in from the wake sequencer instead.
vdd_en vdd_en 0 {vdd}
.if (sequenced == 0)
ven en_in 0 pwl(0 {en_in0} {ten} {en_in0} {ten+20p} {en_in1})
.endif
xenp en en_in vdd_en vdd_en sg13_lv_pmos w=2u l=0.13u
xenn en en_in 0 0 sg13_lv_nmos w=1u l=0.13u

* REFERENCE CURRENT FROM A KIT PMOS MIRROR
* The output device has a supply of its own, so the current drawn at iref can be read. At W/L = 40 the
* saturation voltage is 0.16 to 0.21 V, so the output stays saturated with the pin at 0.73 V at slow_cold.
vdd_ref vdd_ref 0 {vdd}
vdd_refo vdd_refo 0 {vdd}
iref_gen ref_d 0 50u
xrefd ref_d ref_d vdd_ref vdd_ref sg13_lv_pmos w=80u l=2u ng=8
xrefo iref ref_d vdd_refo vdd_refo sg13_lv_pmos w=80u l=2u ng=8 ; matched to xrefd

* LO FROM 50 OHM
vlo lo_s 0 sin(0 {sqrt(8*50*1e-3*10**(lo_dbm/10))} {flo})
rlo lo_s lo 50

xdut vdd_rf vdd_lo vdd_lo_in vdd_bias 0 lo bbp bbn rfp rfn en iref cutring_rails

* AC-COUPLED 100 OHM DIFFERENTIAL LOAD
cop rfp outp 10p
con rfn outn 10p
rload outp outn 100
* DC path for the floating load; 1 Mohm changes nothing at 150 MHz or 5.8 GHz.
rdcp outp 0 1meg
rdcn outn 0 1meg
