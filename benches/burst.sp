cutring burst bench, wake-up from sleep with an AC-coupled baseband driver
.include $ROOT/cells/cutring.sp
.param fbb=150e6 flo=5.8e9 pin_dbm=-15 lo_dbm=3
.param en_in0=0 en_in1=0 ten=1n sequenced=1
.param trst=5n ttx=60n
.include $ROOT/benches/fixture.sp

* The sequenced run at slow_cold stopped 1.25 fs after its start, with the time step collapsing on the
* bench reference's supply while the iref pin sits open at that supply. Ten times the default gmin
* (10 pA at 1 V on each junction) lets it start.
.option gmin=1e-11

* BASEBAND FROM A 100 OHM SOURCE, AC-COUPLED WITH 1 NF A SIDE
* The driver's common mode is ground. The operating point is taken asleep, so the coupling
* capacitors start charged to the sleep level of vcm.
vbbp bb_s1 0 sin(0 {sqrt(2*100*1e-3*10**(pin_dbm/10))} {fbb})
vbbn bb_s2 0 sin(0 {-sqrt(2*100*1e-3*10**(pin_dbm/10))} {fbb})
rbb1 bb_s1 bb_c1 50
rbb2 bb_s2 bb_c2 50
cac1 bb_c1 bbp 1n
cac2 bb_c2 bbn 1n

* WAKE SEQUENCER
* cutring_ctrl runs in Icarus on a 40 MHz clock. rst_n is low from the operating point on, which Icarus
* sees as no edge, so the first clock edge applies the reset. rst_n is released at trst and tx_on rises at
* ttx, so en rises on the clock edge at 125 ns and ready three cycles later.
.if (sequenced == 1)
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
vtx tx_s 0 pwl(0 0 {ttx} 0 {ttx+100p} {vdd})
actrl_in [clk_s rst_s tx_s] [clk rst_n tx_on] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
actrl [clk rst_n tx_on] [en_ctrl ready_ctrl] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cutring_ctrl.vvp"] delay=1p
* Before its first clock edge the sequencer's outputs are unknown. They map to low, so the operating
* point is taken asleep.
actrl_out [en_ctrl ready_ctrl] [en_seq ready] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
xseqp en_in en_seq vdd_en vdd_en sg13_lv_pmos w=2u l=0.13u
xseqn en_in en_seq 0 0 sg13_lv_nmos w=1u l=0.13u
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* XSPICE devices would lower trtol to 1 for the whole circuit. Keep the reference run's 7 so both runs
* share one step control.
set xtrtol=7
option numdgt=7
save v(outp) v(outn) v(en) v(ready)
tran 1p 345n 0 2p
let out = v(outp) - v(outn)
let en = v(en)
let ready = v(ready)
linearize out en ready
wrdata burst.txt out en ready
destroy all
* Settled reference: the same bench with en high from the operating point. Icarus runs only once in an
* ngspice process, so the fixture's step source takes the sequencer's place.
alterparam sequenced=0
reset
tran 1p 50n 10n 2p
let out = v(outp) - v(outn)
linearize out
wrdata burst_ref.txt out
.endc
.end
