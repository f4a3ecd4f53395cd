.subckt cutring_bb bbp bbn vcm ena enb vdd vss
* SHUNTS
xshunt_p bbp vcm vss rppd w=10u l=2.7u ; 77 ohm, 93 to 109 ohm differential over the corners with the overlapping switches' load
xshunt_n bbn vcm vss rppd w=10u l=2.7u ; matched to xshunt_p

* BANDWIDTH CAPACITANCE
* Each side goes to vss, so the LO charge of one sign that the switches put on both nodes leaves here.
xcbw_p bbp vss cap_cmim w=58u l=58u ; 5 pF, 6 ohm at 5.8 GHz at bcs and a 1 GHz pole at wcs
xcbw_n bbn vss cap_cmim w=58u l=58u ; matched to xcbw_p

* COMMON-MODE DIVIDER
xdiv_src ntop enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; power-down switch, 135 ohm
xdiv_top ntop vcm vss rppd w=1u l=5.15u ; 1.4 kohm, vcm recovers in about 10 ns with the bias stack
xdiv_bot vcm nbot vss rppd w=1u l=5.15u ; matched to xdiv_top
xdiv_sink nbot ena vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ; power-down switch, Ron matched to xdiv_src
xcvcm vcm vss cap_cmim w=25.8u l=25.8u ; 1 pF, the bandwidth capacitors do most of the decoupling

* KEEP-ALIVE
* Holds vcm at mid-supply in sleep, so an AC-coupled driver stays charged and wake-up does not wait for it.
xkeep_top vdd vcm vss rppd w=0.5u l=72u b=9 ; 370 kohm, 2 uA at fast_hot with xkeep_bot
xkeep_bot vcm vss vss rppd w=0.5u l=72u b=9 ; matched to xkeep_top
.ends cutring_bb
