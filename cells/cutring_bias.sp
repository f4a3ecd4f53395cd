.subckt cutring_bias iref en vcm vbn vbp vbuf vtail ena enb vdd vss
* ENABLE
xinv1_p enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; enb drives the headers and parking switches
xinv1_n enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the pMOS for a centred trip point
xinv2_p ena enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; ena fans out to every block
xinv2_n ena enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; half the pMOS for a centred trip point

* REFERENCE AND TAIL MIRROR
* The iref diode is a low-voltage cascode whose cascode is a pair finger under vbuf, so the reference
* sits at the core tail's own drain voltage and the 140:1 ratio holds wherever vbuf puts that drain.
* At wake vtail overshoots until vbuf turns the cascode on. The pair gates are still low then, which
* holds the core tail's overshoot to about 20 % for a few ns.
xsw_n iref ena vtail vss sg13_lv_nmos w=4u l=0.13u ng=1 ; series sleep switch with xsw_p
xsw_p vtail enb iref vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; carries the 50 uA at slow_cold, where xsw_n is weak
xref_casc vtail vbuf ref_drain vss sg13_lv_nmos w=1.37u l=0.13u ng=1 ; 50 uA at the pair's 36.5 uA/um
xref ref_drain vtail vss vss sg13_lv_nmos w=2.27u l=0.26u ng=1 ; 7.0 mA in the tail, narrow-finger offset included
xtail_off vtail enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; parks the tail gate line

* PMOS MIRROR
xconv pbias vtail vss vss sg13_lv_nmos w=1.7u l=0.26u ng=1 ; about 50 uA into the pMOS diode
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=80u l=0.26u ng=16 ; 0.6 uA/um for a low saturation voltage
xpbias_off pbias ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; turns xbuf_src off

* BUFFER GATE BIAS
* One pair finger at the pair's current density over a resistor that puts the tail drain near 0.25 V.
* At slow_cold vbuf is only 0.12 V below vdd, which is why the source is wide and near weak inversion.
xbuf_src vbuf pbias vdd vdd sg13_lv_pmos w=280u l=0.26u ng=56 ; 3.5x the diode, 146 uA even at slow_cold
xbuf_rep vbuf vbuf taildrain vss sg13_lv_nmos w=4u l=0.13u ng=1 ; one pair finger
xbuf_res taildrain vss vss rppd w=2u l=12.9u ; 1.7 kohm, 0.25 V at 146 uA
xbuf_off vbuf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; parks the pair gates

* SWITCH GATE BIASES
* The replicas are stacked on vcm and carry one current, so only their threshold difference reaches
* vcm. They run well above threshold density, so vbn - vbp reaches Vthn + |Vthp| of the switches and
* the gates' dead zone closes. At ss the two thresholds fill the supply, so the low resistor ends let vbn
* and vbp run into the rails there, which is the most overdrive that the swing allows within them.
xrep_on_p rep_top enb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 ; power-down switch, 85 ohm
xrep_top rep_top rep_n vss rppd w=1u l=1.5u ; 450 ohm, vbn 10 mV under vdd at slow_cold
xrep_n rep_n rep_n vcm vss sg13_lv_nmos w=30u l=0.13u ng=10 ; about one nMOS switch, above threshold density at its current
xrep_p rep_p rep_p vcm vdd sg13_lv_pmos w=75u l=0.13u ng=25 ; about one pMOS switch, same finger as the quad
xrep_bot rep_p rep_bot vss rppd w=1u l=1.7u ; 500 ohm, vbp 10 mV over vss at slow_cold
xrep_on_n rep_bot ena vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; power-down switch, 80 ohm like xrep_on_p

* OUTPUT SWITCHES AND PARKING
* The replicas are cut from vbn and vbp in sleep. Left on the parked lines, the pMOS replica would
* leak about 1 uA from vdd into vcm at fast_hot.
xvbn_on vbn enb rep_n vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; 65 ohm against the 1 kohm gate resistor
xvbp_on vbp ena rep_p vss sg13_lv_nmos w=16u l=0.13u ng=4 ; 55 ohm against the 1 kohm gate resistor
xdec_n vbn vss cap_cmim w=20.8u l=20.8u ; 0.65 pF takes the nMOS gate network's charge at LO start
xdec_p vbp vss cap_cmim w=36.5u l=36.5u ; 2 pF for the pMOS network, still charged within 10 ns at wake
xvbn_off vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; parks the nMOS gates at vss
xvbp_off vbp ena vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; parks the pMOS gates at vdd
.ends cutring_bias
