.subckt cutring_lo_chain lo_i ena lo_x vdd vss
* INPUT COUPLING AND DUTY LOOP
* lo_x is fed back to the gate's input through a large resistor. Five inversions make it negative feedback
* that holds the mean of lo_x at the gate's trip point, so the duty stays near 50 % whatever the taper's edges.
* Note that with ena high and no LO the loop runs free as a slow relaxation oscillator.
xcin x lo_i cap_cmim w=8.4u l=8.4u                          ; 106 fF, 5x the gate's input so little of lo_i is lost
xrdc lo_x x vss rppd w=0.5u l=38u b=0                       ; 20 kohm, pole near 2.5 ns with the coupling cap

* GATE
xmna1 nand x mid vss sg13_lv_nmos w=7u l=0.13u ng=2         ; stacked pair acts as a 3.5 um pull-down, fanout near 1.5
xmna2 mid ena vss vss sg13_lv_nmos w=7u l=0.13u ng=2        ; same as its partner so the stack is symmetric
xmpa1 nand x vdd vdd sg13_lv_pmos w=7.8u l=0.13u ng=2       ; sets the trip point, and with it the duty, at mid-rail
xmpa2 nand ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; only holds the output high in sleep

* TAPER
xmn1 s1 nand vss vss sg13_lv_nmos w=4u l=0.13u ng=2         ; fanout near 2
xmp1 s1 nand vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2         ; twice the nMOS for equal edges
xmn2 s2 s1 vss vss sg13_lv_nmos w=9u l=0.13u ng=4           ; fanout near 2.3
xmp2 s2 s1 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6          ; twice the nMOS for equal edges
xmn3 s3 s2 vss vss sg13_lv_nmos w=18u l=0.13u ng=6          ; fanout near 2
xmp3 s3 s2 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=12         ; twice the nMOS for equal edges
xmn4 lo_x s3 vss vss sg13_lv_nmos w=30u l=0.13u ng=8        ; drives the drivers' 0.25 pF and the wire at fanout near 2.5
xmp4 lo_x s3 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=16       ; twice the nMOS for equal edges

* WIRE
cwire_lo_x lo_x vss 20f                                     ; wire estimate, route from the taper to both drivers
.ends cutring_lo_chain
