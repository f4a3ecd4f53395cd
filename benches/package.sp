cutring package bench, bond wire on each supply pin, then the same circuit on an ideal supply
.include $ROOT/cells/cutring.sp
.param fbb=150e6 flo=5.8e9 pin_dbm=-15 lo_dbm=3 tsettle=10n
.param lpkg=1n rpkg=0.1

* PACKAGE
* One bond wire with its series resistance on vdd and on vss. The macro's vss is its own pin, so the LO
* termination, iref and the baseband common mode all see the ground bounce as they would in a chip.
vdd vdd_board 0 {vdd}
rpkg_vdd vdd_board vdd_wire {rpkg}
lpkg_vdd vdd_wire vdd_pin {lpkg}
lpkg_vss vss_pin vss_wire {lpkg}
rpkg_vss vss_wire 0 {rpkg}

xdut vdd_pin vss_pin lo bbp bbn rfp rfn en iref cutring

* ENABLE FROM A KIT INVERTER
vdd_en vdd_en 0 {vdd}
ven en_in 0 0
xenp en en_in vdd_en vdd_en sg13_lv_pmos w=2u l=0.13u
xenn en en_in 0 0 sg13_lv_nmos w=1u l=0.13u

* REFERENCE CURRENT FROM A KIT PMOS MIRROR
vdd_ref vdd_ref 0 {vdd}
iref_gen ref_d 0 50u
xrefd ref_d ref_d vdd_ref vdd_ref sg13_lv_pmos w=80u l=2u ng=8
xrefo iref ref_d vdd_ref vdd_ref sg13_lv_pmos w=80u l=2u ng=8 ; matched to xrefd

* LO FROM 50 OHM
vlo lo_s 0 sin(0 {sqrt(8*50*1e-3*10**(lo_dbm/10))} {flo})
rlo lo_s lo 50

* BASEBAND FROM A FLOATING 100 OHM SOURCE
vbb bb_s1 bb_s2 sin(0 {sqrt(8*100*1e-3*10**(pin_dbm/10))} {fbb})
rbb1 bb_s1 bbp 50
rbb2 bb_s2 bbn 50

* AC-COUPLED 100 OHM DIFFERENTIAL LOAD
cop rfp outp 10p
con rfn outn 10p
rload outp outn 100
rdcp outp 0 1meg
rdcn outn 0 1meg

* Time steps as in the mixer bench.
.tran 1p {tsettle+40n} {tsettle} 2p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(vdd_pin) v(vss_pin) i(vdd)

* WITH THE PACKAGE
run
let out = v(outp) - v(outn)
let rail = v(vdd_pin) - v(vss_pin)
let i_vdd = -i(vdd)
linearize out rail i_vdd
wrdata package.txt out rail i_vdd

* IDEAL SUPPLY
* The same circuit and mismatch sample with the package shorted. ngspice takes a zero inductor as a
* short and sets a zero resistor to 1e-12 ohm with a warning.
alterparam lpkg=0
alterparam rpkg=0
reset
run
let out = v(outp) - v(outn)
let rail = v(vdd_pin) - v(vss_pin)
let i_vdd = -i(vdd)
linearize out rail i_vdd
wrdata package_ideal.txt out rail i_vdd
.endc
.end
