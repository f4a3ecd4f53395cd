.subckt cutring_rails vdd_rf vdd_lo vdd_lo_in vdd_bias vss lo bbp bbn rfp rfn en iref
* BIAS AND ENABLE
xbias iref en vcm vbn vbp vbuf vtail ena enb vdd_bias vss cutring_bias

* BASEBAND NETWORK
xbb bbp bbn vcm ena enb vdd_bias vss cutring_bb

* LO PATH
* The feedback resistor's far end (lo_fb) is a port of its own so the loop bench can break it there.
xlo_in lo lo_i lo_i enb vdd_lo_in vss cutring_lo_in
xchain lo_i ena lo_x vdd_lo vss cutring_lo_chain

* DRIVERS, SWITCH QUAD AND BUFFER
xcore lo_x vbn vbp vbuf vtail bbp bbn rfp rfn vdd_lo vdd_rf vss cutring_core
.ends cutring_rails

* One supply pin. The rails are split only so that benches can read each branch's current.
.subckt cutring vdd vss lo bbp bbn rfp rfn en iref
xrails vdd vdd vdd vdd vss lo bbp bbn rfp rfn en iref cutring_rails
.ends cutring
