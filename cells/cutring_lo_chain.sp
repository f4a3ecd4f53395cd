.subckt cutring_lo_chain lo_i ena lo_x vdd vss
* Each stage is an inverter whose two gates are coupled from the stage input by their own cap_cmim and
* returned to the stage output by their own rppd, so it biases itself at its trip point and slices the
* LO at its mean, which keeps the duty near 50 % without a loop. An offset current through each rppd
* holds the nMOS gate above the output and the pMOS gate below it by the same amount, because at ss and
* 1.08 V a gate at the trip point alone sits below threshold. The offset is largest at ss, small at tt
* and zero at ff. A series nMOS and a small pull-up, both on ena, make every stage a NAND2 with ena.

* SLEEP SIGNAL
xslp_n sleep ena vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; drives only gates of park devices
xslp_p sleep ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; same edge rate as the nMOS

* OFFSET REFERENCE
* The offset current is I0 less a copy of the current of an nMOS and a pMOS diode in series across the
* supply. That stack conducts little when Vthn + |Vthp| is close to the supply and much at ff.
xref_sw ref_top sleep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; drops a few mV at 15 uA
xref_r ref_top ref_d vss rppd w=0.5u l=66u b=0                     ; 34 kohm, I0 near 15 to 19 uA at ss
xref_d ref_d ref_d vss vss sg13_lv_nmos w=2u l=0.3u ng=1           ; long channel for a better mirror
xref_m ref_m ref_d vss vss sg13_lv_nmos w=2u l=0.3u ng=1           ; copies I0, matched to xref_d
xref_p ref_m ref_m vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1           ; pMOS side of the I0 copy
xref_o offn ref_m vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1            ; sources I0 into the offset diode
xtrip_p trip trip vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1           ; pMOS diode of the stack, twice the nMOS
xtrip_n trip trip trip_s vss sg13_lv_nmos w=1u l=0.13u ng=1        ; nMOS diode, minimum length as in the stages
xtrip_sw trip_s ena vss vss sg13_lv_nmos w=2u l=0.13u ng=1         ; cuts the stack asleep, small drop
xtrip_m offn trip vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1         ; 1.2 times the stack current, under 1 uA of offset left at tt
xoff_d offn offn vss vss sg13_lv_nmos w=1u l=0.3u ng=1             ; remainder sets the offset sinks
xoff_m offp offn vss vss sg13_lv_nmos w=1u l=0.3u ng=1             ; copies it for the pMOS side
xoff_p offp offp vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1             ; gate line of the offset sources
xoffn_park offn sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; turns the offset sinks off asleep
xoffp_park offp ena vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       ; turns the offset sources off asleep
xrefm_park ref_m ena vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      ; keeps xref_o off asleep

* Stage sizing: the coupling caps are four times the gate they drive (1.6 fF/um) and the pMOS is 1.6 times
* the nMOS. Each rppd gives about 0.35 ns with its nMOS coupling cap, because every stage's phase margin
* rose as that time constant fell (43 deg for stage 1 at 0.7 ns, 66 deg at 0.35 ns, tt). Stage 1 has
* 0.25 ns, because with 0.35 ns it fell to 56 deg at ss, -20 C and 1.32 V. The offset
* devices are scaled to the rppd so that every stage gets the same offset voltage (about 0.25 V at
* slow_cold). Half the offset in stages 4 and 5 cost 1.7 dB of gain at slow_hot.
* At slow_hot the LO lost most of its swing in the first three stages, which are therefore twice (1 and 2)
* and 1.5 times (3) what an even taper gives. Larger stages 4 and 5 alone lost gain, because stage 3 then
* carried the larger load.

* STAGE 1
xcn1 amp1_n lo_i cap_cmim w=5.1u l=5.1u                             ; 38 fF, still a light load on the input stage
xcp1 amp1_p lo_i cap_cmim w=6.35u l=6.35u                           ; 62 fF for the pMOS gate
xrn1 amp1 amp1_n vss rppd w=0.5u l=12.5u b=0                         ; 6.5 kohm, 0.25 ns with xcn1, for margin at ss cold and 1.32 V
xrp1 amp1_p amp1 vss rppd w=0.5u l=12.5u b=0                         ; same value, so the offsets are equal
xsrc1 amp1_n offp vdd vdd sg13_lv_pmos w=7.8u l=0.3u ng=2          ; offset current for 6.5 kohm
xsnk1 amp1_p offn vss vss sg13_lv_nmos w=3.9u l=0.3u ng=2          ; same current out of the pMOS gate
xn1 amp1 amp1_n foot1 vss sg13_lv_nmos w=6u l=0.13u ng=4           ; twice the last cut, stage 1 lost a fifth of the swing at slow_hot
xe1 foot1 ena vss vss sg13_lv_nmos w=24u l=0.13u ng=16             ; four times xn1, less source degeneration at ss
xp1 amp1 amp1_p vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=8           ; 1.6x the nMOS
xk1 amp1 ena vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1              ; holds the output high asleep

* STAGE 2
xcn2 amp2_n amp1 cap_cmim w=5.85u l=5.85u                          ; 52 fF
xcp2 amp2_p amp1 cap_cmim w=7.4u l=7.4u                            ; 82 fF
xrn2 amp2 amp2_n vss rppd w=0.5u l=13.05u b=0                      ; 6.8 kohm, 0.35 ns with xcn2
xrp2 amp2_p amp2 vss rppd w=0.5u l=13.05u b=0                      ; same value as xrn2
xsrc2 amp2_n offp vdd vdd sg13_lv_pmos w=7.2u l=0.3u ng=2          ; offset current for 6.8 kohm
xsnk2 amp2_p offn vss vss sg13_lv_nmos w=3.6u l=0.3u ng=2          ; same current out of the pMOS gate
xn2 amp2 amp2_n foot2 vss sg13_lv_nmos w=8u l=0.13u ng=4           ; fanout 1.3 from stage 1
xe2 foot2 ena vss vss sg13_lv_nmos w=32u l=0.13u ng=16             ; four times xn2
xp2 amp2 amp2_p vdd vdd sg13_lv_pmos w=12.8u l=0.13u ng=8          ; 1.6x the nMOS
xk2 amp2 ena vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1              ; holds the output high asleep

* STAGE 3
xcn3 drv1_n amp2 cap_cmim w=7.15u l=7.15u                          ; 76 fF
xcp3 drv1_p amp2 cap_cmim w=9.05u l=9.05u                          ; 123 fF
xrn3 drv1 drv1_n vss rppd w=0.5u l=8.65u b=0                       ; 4.6 kohm, 0.35 ns with xcn3
xrp3 drv1_p drv1 vss rppd w=0.5u l=8.65u b=0                       ; same value as xrn3
xsrc3 drv1_n offp vdd vdd sg13_lv_pmos w=11.1u l=0.3u ng=2         ; offset current for 4.6 kohm
xsnk3 drv1_p offn vss vss sg13_lv_nmos w=5.4u l=0.3u ng=2          ; same current out of the pMOS gate
xn3 drv1 drv1_n foot3 vss sg13_lv_nmos w=12u l=0.13u ng=6          ; fanout 1.5 from stage 2, the fanout of 2.5 into stage 4 lost swing at slow_hot
xe3 foot3 ena vss vss sg13_lv_nmos w=72u l=0.13u ng=18             ; six times xn3, keeps the pull-down strong at ss
xp3 drv1 drv1_p vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=12         ; 1.6x the nMOS
xk3 drv1 ena vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1              ; holds the output high asleep

* STAGE 4
xcn4 drv2_n drv1 cap_cmim w=9.85u l=9.85u                          ; 146 fF
xcp4 drv2_p drv1 cap_cmim w=12.45u l=12.45u                        ; 232 fF
xrn4 drv2 drv2_n vss rppd w=0.5u l=4.55u b=0                       ; 2.5 kohm, 0.37 ns with xcn4
xrp4 drv2_p drv2 vss rppd w=0.5u l=4.55u b=0                       ; same value as xrn4
xsrc4 drv2_n offp vdd vdd sg13_lv_pmos w=20.7u l=0.3u ng=2         ; offset current for 2.5 kohm
xsnk4 drv2_p offn vss vss sg13_lv_nmos w=10.35u l=0.3u ng=2        ; same current out of the pMOS gate
xn4 drv2 drv2_n foot4 vss sg13_lv_nmos w=22.5u l=0.13u ng=11       ; fanout 1.9 from stage 3, 1.15x the last cut for slow_hot
xe4 foot4 ena vss vss sg13_lv_nmos w=135u l=0.13u ng=34            ; six times xn4
xp4 drv2 drv2_p vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18           ; 1.6x the nMOS
xk4 drv2 ena vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1              ; holds the output high asleep

* STAGE 5
xcn5 lo_x_n drv2 cap_cmim w=12.75u l=12.75u                        ; 243 fF
xcp5 lo_x_p drv2 cap_cmim w=16.2u l=16.2u                          ; 394 fF
xrn5 lo_x lo_x_n vss rppd w=0.5u l=2.7u b=0                        ; 1.5 kohm, 0.37 ns with xcn5
xrp5 lo_x_p lo_x vss rppd w=0.5u l=2.7u b=0                        ; same value as xrn5
xsrc5 lo_x_n offp vdd vdd sg13_lv_pmos w=34.5u l=0.3u ng=3         ; offset current for 1.5 kohm
xsnk5 lo_x_p offn vss vss sg13_lv_nmos w=17.25u l=0.3u ng=3        ; same current out of the pMOS gate
xn5 lo_x lo_x_n foot5 vss sg13_lv_nmos w=38u l=0.13u ng=21         ; fanout 1.4 into the drivers and wire, 1.15x the last cut for slow_hot
xe5 foot5 ena vss vss sg13_lv_nmos w=228u l=0.13u ng=57            ; six times xn5
xp5 lo_x lo_x_p vdd vdd sg13_lv_pmos w=60.8u l=0.13u ng=31         ; 1.6x the nMOS
xk5 lo_x ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                ; holds lo_x high asleep, drivers static

* SUPPLY DECOUPLING
* Thin-oxide pMOS (L = 1 um) under a MIM. The devices take the standard card, as the drawn core's do, because
* the RF card (rfmode=1) stopped the model bench's wake run at slow_cold with a time step too small.
xdec_p vdd vss vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=72           ; 5.1 pF, the chain draws a third of the LO path's 5.8 GHz current
xdec_c vdd vss cap_cmim w=48u l=11u                                ; 0.8 pF over the two rows of xdec_p

* WIRE
cwire_lo_x lo_x vss 20f                                            ; wire estimate, route from the chain to both drivers
.ends cutring_lo_chain
