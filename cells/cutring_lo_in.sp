.subckt cutring_lo_in lo lo_i lo_fb enb vdd vss
* The inverter's gates are coupled from the pin by their own cap_cmim and fed back from lo_fb by their own
* rppd. As in cutring_lo_chain, an offset current through each rppd holds the nMOS gate above lo_i and
* the pMOS gate below it. The offset is largest at ss and zero at ff, where the stage is a plain
* self-biased inverter.

* TERMINATION
xrterm lo vss vss rppd w=10u l=1.65u b=0                           ; 50 ohm at typ including the heads, wide for the LO current

* COUPLING AND FEEDBACK
xccn in_n lo cap_cmim w=8.8u l=8.8u                                ; 116 fF, six times the nMOS gate
xccp in_p lo cap_cmim w=11.1u l=11.1u                              ; 185 fF, six times the pMOS gate
xrfn lo_fb in_n vss rppd w=0.5u l=11.5u b=0                        ; 6.1 kohm, 0.7 ns with xccn
xrfp lo_fb in_p vss rppd w=0.5u l=11.5u b=0                        ; same value, so the offsets are equal
xsrc in_n offp vdd vdd sg13_lv_pmos w=7.2u l=0.3u ng=2            ; offset current for 6.1 kohm
xsnk in_p offn vss vss sg13_lv_nmos w=3.6u l=0.3u ng=2             ; same current out of the pMOS gate

* INVERTER
xmn lo_i in_n vss vss sg13_lv_nmos w=12u l=0.13u ng=6              ; 0.6 mA class-A at tt, under the 0.8 mA budget
xmp lo_i in_p rail vdd sg13_lv_pmos w=19.2u l=0.13u ng=10          ; 1.6x the nMOS as in the chain

* HEADER AND SLEEP
xmh rail enb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12              ; drops about 30 mV with the LO running at tt
xcrail rail vss cap_cmim w=12u l=12u                               ; 0.22 pF carries the rail through each LO cycle's current peak
xmpd lo_i enb vss vss sg13_lv_nmos w=8u l=0.13u ng=2               ; holds lo_i still against the LO coupled through the gates asleep
xen_n en enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1              ; local enable for the park devices
xen_p en enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                ; same edge rate as the nMOS

* SUPPLY DECOUPLING
* On the pin side of the header, as in cutring_lo_chain.
xdec_p vdd vss vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=16           ; 1.1 pF, the stage draws 0.54 mA against 6.6 mA for the chain and drivers
xdec_c vdd vss cap_cmim w=10u l=11u                                ; 0.17 pF over the two rows of xdec_p

* OFFSET REFERENCE
* I0 less a copy of the current of an nMOS and a pMOS diode in series across the supply.
xref_sw ref_top enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; drops a few mV at 15 uA
xref_r ref_top ref_d vss rppd w=0.5u l=76.7u b=0                   ; 40 kohm, I0 near 14 uA at ss
xref_d ref_d ref_d vss vss sg13_lv_nmos w=2u l=0.3u ng=1           ; long channel for a better mirror
xref_m ref_m ref_d vss vss sg13_lv_nmos w=2u l=0.3u ng=1           ; copies I0, matched to xref_d
xref_p ref_m ref_m vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1           ; pMOS side of the I0 copy
xref_o offn ref_m vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1            ; sources I0 into the offset diode
xtrip_sw trip_s enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1         ; cuts the stack asleep, small drop
xtrip_p trip trip trip_s vdd sg13_lv_pmos w=2u l=0.13u ng=1        ; pMOS diode of the stack
xtrip_n trip trip vss vss sg13_lv_nmos w=1u l=0.13u ng=1           ; nMOS diode of the stack
xtrip_m offn trip vss vss sg13_lv_nmos w=1u l=0.13u ng=1          ; subtracts the whole stack current, little offset at tt
xoff_d offn offn vss vss sg13_lv_nmos w=1u l=0.3u ng=1             ; remainder sets the offset sinks
xoff_m offp offn vss vss sg13_lv_nmos w=1u l=0.3u ng=1             ; copies it for the pMOS side
xoff_p offp offp vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1            ; gate line of the offset source
xoffn_park offn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; turns the offset sink off asleep
xoffp_park offp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; turns the offset source off asleep
xrefm_park ref_m en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       ; keeps xref_o off asleep
.ends cutring_lo_in
