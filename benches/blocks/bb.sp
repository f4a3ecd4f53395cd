baseband network bench
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* ENABLE
* Kit inverters stand in for the bias block's enable outputs. en is high for the op point and the
* AC runs; the sleep op point takes it low.
ven en 0 {vdd}
xinvb_p enb en vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
xinvb_n enb en 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xinva_p ena enb vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2
xinva_n ena enb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

xbb bbp bbn vcm ena enb vdd 0 cutring_bb

* BASEBAND SOURCE
* Floating 100 ohm differential source, AC-coupled by 1 nF a side as a driver would be. The impedance
* runs open the coupling so that each node sees the block alone, and the pole run shorts it.
vsrc src_p src_n dc 0 ac 0
rsrc_p src_p cpl_p 50
rsrc_n src_n cpl_n 50
ccpl_p cpl_p bbp 1n
ccpl_n cpl_n bbn 1n
rcm src_n 0 1g ; DC path for the floating source

* TEST CURRENTS
iz_p 0 bbp dc 0 ac 0
iz_n 0 bbn dc 0 ac 0
idiff bbn bbp dc 0 ac 0

.csparam vdd_full={vdd}

.control
set num_threads=1
option numdgt=7

* COMMON MODE
op
set vcm_active = $&v(vcm)
echo "vcm_active = $vcm_active"
let active_ua = -i(vdd)*1e6
echo "idd_active_ua = $&active_ua"
alter ven dc = 0
op
set vcm_sleep = $&v(vcm)
echo "vcm_sleep = $vcm_sleep"
let sleep_ua = -i(vdd)*1e6
echo "idd_sleep_ua = $&sleep_ua"
let shift_mv = ($vcm_active - $vcm_sleep)*1e3
echo "vcm_wake_shift_mv = $&shift_mv"
alter ven dc = vdd_full

* IMPEDANCE TO VSS AT 5.8 GHZ
* The source is disconnected by opening its coupling, so each node sees only the block.
alter ccpl_p = 1e-21
alter ccpl_n = 1e-21
alter iz_p acmag = 1
ac lin 3 5.7e9 5.9e9
let zmag = mag(v(bbp))
let z_bbp_ohm = zmag[1]
echo "z_bbp_ohm = $&z_bbp_ohm"
alter iz_p acmag = 0
alter iz_n acmag = 1
ac lin 3 5.7e9 5.9e9
let zmag = mag(v(bbn))
let z_bbn_ohm = zmag[1]
echo "z_bbn_ohm = $&z_bbn_ohm"
alter iz_n acmag = 0

* DIFFERENTIAL INPUT RESISTANCE
* At 150 MHz the bandwidth capacitors already take part of the shunts' resistance.
alter idiff acmag = 1
ac lin 1 1e3 1e3
let zdc = real(v(bbp) - v(bbn))
let rdc_diff_ohm = zdc
echo "rdc_diff_ohm = $&rdc_diff_ohm"
ac lin 3 149e6 151e6
let zdiff = v(bbp) - v(bbn)
let rin = real(zdiff)
let zin = mag(zdiff)
let rin_diff_ohm = rin[1]
let zin_diff_ohm = zin[1]
echo "rin_diff_ohm = $&rin_diff_ohm"
echo "zin_diff_ohm = $&zin_diff_ohm"
alter idiff acmag = 0

* POLE WITH THE 100 OHM SOURCE
alter ccpl_p = 1
alter ccpl_n = 1
alter vsrc acmag = 1
ac dec 100 1e6 20e9
let gain_db = db(v(bbp) - v(bbn))
let reference = gain_db[0]
let threshold = reference - 3
meas ac pole_hz when gain_db=threshold fall=1
let pole_ghz = pole_hz/1e9
echo "pole_ghz = $&pole_ghz"
.endc
.end
