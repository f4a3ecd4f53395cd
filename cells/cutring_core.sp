.subckt cutring_core lo_x vbn vbp vbuf vtail bbp bbn rfp rfn vddlo vdd vss
* LO DRIVERS
* Both drivers take lo_x, so the nMOS and pMOS gates move in the same phase.
* Each is sized for the same time constant into its coupled load.
xdrvn_p drv_n lo_x vddlo vddlo sg13_lv_pmos w=28u l=0.13u ng=7 ; twice the nMOS, the fall was the slow edge at slow_hot
xdrvn_n drv_n lo_x vss vss sg13_lv_nmos w=14u l=0.13u ng=4 ; took the low level of drv_n from 0.30 to 0.10 V at slow_hot (with wire estimates)
xdrvp_p drv_p lo_x vddlo vddlo sg13_lv_pmos w=64u l=0.13u ng=16 ; twice the nMOS as in drv_n
xdrvp_n drv_p lo_x vss vss sg13_lv_nmos w=32u l=0.13u ng=8 ; load 2.3x that of drv_n

* SUPPLY DECOUPLING
* pMOS capacitors beside the drivers, gates on vss, so the drivers' 5.8 GHz current closes inside the macro.
xdecap vddlo vss vddlo vddlo sg13_lv_pmos w=1200u l=1u ng=240 ; 13.9 pF in five rows of 48, L of 1 um keeps it at 5.8 GHz

* GATE COUPLING
* Bottom plates face the drivers. Ccn and Ccp are about four times their gate load, so k is 0.8.
xccn gn drv_n cap_cmim w=22u l=22u ; 0.73 pF against 0.18 pF of nMOS gates and wire, k near 0.8
xccp gp drv_p cap_cmim w=33.5u l=33.5u ; 1.68 pF against 0.40 pF of pMOS gates and wire
xrbn vbn gn vss rppd w=0.5u l=1.6u ; 1 kohm, 0.9 ns with the gate network
xrbp vbp gp vss rppd w=0.5u l=1.4u ; 0.9 kohm, 1.9 ns with the gate network

* SWITCH QUAD
* Mn1 bbp-mxp and Mn2 bbn-mxn pass straight, Mp1 bbp-mxn and Mp2 bbn-mxp pass crossed.
* The pMOS is 2.5 times wider so both phases have about the same on-resistance.
xmn1 mxp gn bbp vss sg13_lv_nmos w=33u l=0.13u ng=11 ; the mixer-node pole set the loss at slow_hot, 0.6 dB more gain than 24 um
xmn2 mxn gn bbn vss sg13_lv_nmos w=33u l=0.13u ng=11 ; matched to Mn1
xmp1 mxn gp bbp vdd sg13_lv_pmos w=81u l=0.13u ng=27 ; Ron matched to Mn1
xmp2 mxp gp bbn vdd sg13_lv_pmos w=81u l=0.13u ng=27 ; matched to Mp1

* GATE CLAMP
* In sleep gp is parked at vdd while drv_p rests low, so Ccp holds a full supply. The first rising edge of
* drv_p at wake would lift gp to about 2.4 V at fast_cold. The clamp holds gp near vdd + |Vthp| instead.
* Its gate sits 0.24 V under vdd once the tail mirror runs, because gp swings down to -0.5 V at fast_cold
* and a gate on vdd then saw 1.8 V across the clamp's oxide. In sleep the sink is off and the gate rests on vdd.
xclamp vdd clamp_g gp vdd sg13_lv_pmos w=20u l=0.13u ng=8 ; 10 um left 1.66 V across the switch oxide at fast_cold, 20 um 1.62 V
xclamp_r vdd clamp_g vss rppd w=0.5u l=4.4u ; 2.4 kohm, 0.24 V at the sink's 100 uA
xclamp_sink clamp_g vtail vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ; one tail finger, 100 uA from the iref mirror
xclamp_c clamp_g vdd cap_cmim w=18u l=18u ; 0.49 pF holds the gate still while gp jumps at wake

* RF COUPLING
* Crf is about eight times the pair's input capacitance. Bottom plates face the mixer nodes.
xcrfp bgp mxp cap_cmim w=30u l=30u ; 1.35 pF, 8x the pair's 0.17 pF input
xcrfn bgn mxn cap_cmim w=30u l=30u ; matched to xcrfp
xrgp vbuf bgp vss rppd w=0.5u l=4u ; 2.2 kohm, corner 50 MHz with Crf, far below the USB
xrgn vbuf bgn vss rppd w=0.5u l=4u ; matched to xrgp

* BUFFER PAIR
* rfp is taken from the device on mxn so that rfp - rfn follows mxp - mxn.
xm1 rfn bgp tail vss sg13_lv_nmos w=96u l=0.13u ng=24 ; gm about 30 mS at 3.5 mA
xm2 rfp bgn tail vss sg13_lv_nmos w=96u l=0.13u ng=24 ; matched to xm1
xtail tail vtail vss vss sg13_lv_nmos w=280u l=0.26u ng=70 ; 7 mA from the iref mirror, drain cap under 0.45 pF
xrlp vdd rfp vss rppd w=10u l=4.6u ; 125 ohm, rfp at 0.55 V or more at slow_cold
xrln vdd rfn vss rppd w=10u l=4.6u ; matched to xrlp
.ends cutring_core
