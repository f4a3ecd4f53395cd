* fitted by benches/model.py at corner tt
.model cutring_fitted cutring_model rin=105.884 cin=2.60751e-12 k_lo=25.0287 gain=1.13134 v_sat=0.316093 a_ft=0.000206168 rout=42.1008 tau_on=1.33988e-08 tau_off=4.59355e-10 wake_threshold=0.5 wake_width=0.05273 p_rapp=2
