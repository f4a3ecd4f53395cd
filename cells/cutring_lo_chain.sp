.subckt cutring_lo_chain lo_i ena lo_x vdd vss
* INPUT COUPLING AND DUTY LOOP
xcin x lo_i cap_cmim w=8.4u l=8.4u                         ; 106 fF, 5x the gate's input so little of lo_i is lost
xrdc lo_x x vss rppd w=0.5u l=38u b=0                      ; 20 kohm with the coupling cap sets a loop time constant near 2 ns

* GATE
xmna1 nand x mid vss sg13_lv_nmos w=5u l=0.13u ng=2      ; stacked pair, trip near mid-rail with the pMOS below
xmna2 mid ena vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xmpa1 nand x vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
xmpa2 nand ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; only holds the gate's output high in sleep

* TAPER
xmn1 s1 nand vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp1 s1 nand vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmn2 s2 s1 vss vss sg13_lv_nmos w=9u l=0.13u ng=4
xmp2 s2 s1 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6
xmn3 s3 s2 vss vss sg13_lv_nmos w=18u l=0.13u ng=6
xmp3 s3 s2 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=12
xmn4 lo_x s3 vss vss sg13_lv_nmos w=30u l=0.13u ng=8
xmp4 lo_x s3 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=16

* WIRE
cwire_lo_x lo_x vss 20f                                    ; wire estimate for the route to both drivers
.ends cutring_lo_chain
