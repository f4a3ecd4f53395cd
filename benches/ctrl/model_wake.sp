cutring_ctrl in ngspice through d_cosim, driving en of the fitted Verilog-A model
.param vdd=VDD fbb=150e6 flo=5.8e9 lo_dbm=3 vbb=0.05
.param trst=5n ttx=60n ttx_off=420n

* SUPPLY, LO AND A STILL BASEBAND
* The baseband is held at a DC level, so the output is a plain LO-rate carrier whose amplitude is the wake level.
vdd vdd 0 {vdd}
vlo lo_s 0 sin(0 {sqrt(8*50*1e-3*10**(lo_dbm/10))} {flo})
rlo lo_s lo 50
vbb bb_s1 bb_s2 dc {vbb}
rbb1 bb_s1 bbp 50
rbb2 bb_s2 bbn 50

* WAKE SEQUENCER
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
vtx tx_s 0 pwl(0 0 {ttx} 0 {ttx+100p} {vdd} {ttx_off} {vdd} {ttx_off+100p} 0)
actrl_in [clk_s rst_s tx_s] [clk rst_n tx_on] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
actrl [clk rst_n tx_on] [en_ctrl ready_ctrl] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["CTRL_VVP"] delay=1p
actrl_out [en_ctrl ready_ctrl] [en ready] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

nmixer vdd 0 lo bbp bbn rfp rfn en cutring_fitted
.include "MODEL_CARD"

* AC-COUPLED 100 OHM DIFFERENTIAL LOAD
cop rfp outp 10p
con rfn outn 10p
rload outp outn 100
rdcp outp 0 1meg
rdcn outn 0 1meg

.tran {1/(200*flo)} 500n 0 2p
.control
pre_osdi MODEL_OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(en) v(ready)
run
let out = v(outp) - v(outn)
let en = v(en)
let ready = v(ready)
linearize out en ready
wrdata model_wake.txt out en ready
.endc
.end
