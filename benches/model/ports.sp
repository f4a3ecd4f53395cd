cutring model fit, small-signal LO gain and RF output impedance of the whole macro at its operating point

* SUPPLIES AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}

* REFERENCE FROM A KIT PMOS MIRROR
iref_gen ref_d 0 50u
xrefd ref_d ref_d vdd vdd sg13_lv_pmos w=80u l=2u ng=8
xrefa iref_a ref_d vdd vdd sg13_lv_pmos w=80u l=2u ng=8
xrefb iref_b ref_d vdd vdd sg13_lv_pmos w=80u l=2u ng=8

* LO GAIN
* The LO at the pin of one macro: a small signal read at the nMOS switches' driver in the core, and +3 dBm
* read at lo_x for the core runs' drive.
vlo_a lo_sa 0 dc 0 ac 1 sin(0 {sqrt(8*50*1e-3*10**(3/10))} 5.8e9)
rlo_a lo_sa lo_a 50
rbba1 bba_c bbp_a 50
rbba2 bba_c bbn_a 50
xa vdd vdd vdd vdd 0 lo_a bbp_a bbn_a rfp_a rfn_a en iref_a cutring_rails
cop_a rfp_a outp_a 10p
con_a rfn_a outn_a 10p
rload_a outp_a outn_a 100
rdcp_a outp_a 0 1meg
rdcn_a outn_a 0 1meg

* OUTPUT IMPEDANCE
* A differential test current into the RF pins of a second macro with its load removed.
rlo_b lo_b 0 50
rbbb1 bbb_c bbp_b 50
rbbb2 bbb_c bbn_b 50
xb vdd vdd vdd vdd 0 lo_b bbp_b bbn_b rfp_b rfn_b en iref_b cutring_rails
itest rfn_b rfp_b dc 0 ac 1

.control
set num_threads=1
option numdgt=7
ac lin 1 5.8e9 5.8e9
let gain_lo = mag(v(xa.xcore.drv_n) / v(lo_a))
echo "lo_gain_at_flo = $&gain_lo"
ac lin 1 5.95e9 5.95e9
let zout_re = real(v(rfp_b) - v(rfn_b))
let zout_im = imag(v(rfp_b) - v(rfn_b))
echo "zout_re_ohm = $&zout_re"
echo "zout_im_ohm = $&zout_im"

* LO_X AT +3 DBM
* 29 LO periods are exactly 5 ns, read after 5 ns of settling from the operating point.
set wr_singlescale
set wr_vecnames
tran 1p 10n 5n 2p
let lo_x = v(xa.lo_x)
linearize lo_x
wrdata lo_x.txt lo_x
.endc
.end
