.subckt cutring_lo_in lo lo_i lo_fb enb vdd vss
* TERMINATION AND COUPLING
xrterm lo vss vss rppd w=10u l=1.65u b=0              ; 50 ohm at typ including the heads, wide for the LO current
xcc in lo cap_cmim w=19u l=19u                        ; 0.54 pF, about 4x the inverter gate so little LO is lost

* FEEDBACK
xrf lo_fb in vss rppd w=1u l=8u b=0                   ; 2.1 kohm, input node near 1.4 ns, light load on lo_i at 5.8 GHz

* INVERTER
xmn lo_i in vss vss sg13_lv_nmos w=32u l=0.13u ng=8   ; class-A current near 0.6 mA at typ
xmp lo_i in rail vdd sg13_lv_pmos w=52u l=0.13u ng=8  ; 1.6x the nMOS puts the trip point at mid-rail at every corner

* HEADER AND SLEEP
xmh rail enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8  ; drops about 30 mV at the class-A current
xcrail rail vss cap_cmim w=20u l=20u                  ; 0.6 pF carries the rail through each LO cycle's current peak
xmpd lo_i enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; parks lo_i and, through the feedback resistor, the input low
.ends cutring_lo_in
