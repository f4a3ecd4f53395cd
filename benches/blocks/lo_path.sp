LO path block bench, input stage and chain into driver loads, LO at +3 and -6 dBm
.param alo=0.8934
.param flo=5.8e9

* SUPPLIES
* Each branch has its own source so that its current can be read.
vsup_in vdd_in 0 {vdd}
vsup_chain vdd_chain 0 {vdd}
vsup_drv vdd_drv 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

* ENABLE
ven en 0 {vdd}
xmenb_n enb en 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmenb_p enb en vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u ng=1
xmena_n ena enb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmena_p ena enb vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u ng=1

* LO SOURCE
* Open-circuit amplitude 0.893 V is +3 dBm available from 50 ohm, 0.317 V is -6 dBm.
vlo lo_src 0 dc 0 sin(0 {alo} {flo})
rlo lo_src lo 50

* LO PATH
xlo_in lo lo_i lo_i enb vdd_in 0 cutring_lo_in
xchain lo_i ena lo_x vdd_chain 0 cutring_lo_chain

* DRIVER LOADS
* Each driver's coupling cap works into kit MOS gates sized for the series load the core presents
* (about 0.11 pF on drv_n and 0.24 pF on drv_p).
vcm cm 0 {vdd/2}
vbn bn 0 {min(vdd/2+0.45, vdd-0.05)}
vbp bp 0 {max(vdd/2-0.45, 0.05)}
xdrvn_n dn lo_x 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
xdrvn_p dn lo_x vdd_drv vdd_drv sg13_lv_pmos w=25u l=0.13u ng=5
xccn gn dn cap_cmim w=19u l=19u
xgn1 cm gn cm 0 sg13_lv_nmos w=46u l=0.13u ng=8
xgn2 cm gn cm 0 sg13_lv_nmos w=46u l=0.13u ng=8
xrbn gn bn 0 rppd w=1u l=3.8u b=0
xdrvp_n dp lo_x 0 0 sg13_lv_nmos w=23u l=0.13u ng=4
xdrvp_p dp lo_x vdd_drv vdd_drv sg13_lv_pmos w=58u l=0.13u ng=10
xccp gp dp cap_cmim w=28u l=28u
xgp1 cm gp cm vdd_drv sg13_lv_pmos w=112u l=0.13u ng=20
xgp2 cm gp cm vdd_drv sg13_lv_pmos w=112u l=0.13u ng=20
xrbp gp bp 0 rppd w=1u l=3.8u b=0

.control
set num_threads=1
let period = 1/5.8e9
let nper = 20
let tsettle = 15n
let tstop = tsettle + nper*period

* QUIESCENT
alterparam alo=0
reset
op
let iq = -i(vsup_in)*1e3
echo "i_in_quiescent_ma = $&iq"

* LO LEVELS
foreach amplitude 0.8934 0.3170
  if $amplitude > 0.5
    set level = p3
  else
    set level = m6
  end
  alterparam alo=$amplitude
  reset
  tran 1p $&tstop $&tsettle 1p
  linearize v(lo) v(lo_i) v(lo_x) v(vdd_chain) i(vsup_in) i(vsup_chain) i(vsup_drv)
  let npts = length(time) - 1
  let tw = time[0,npts-1]
  let wlo = 2*pi*5.8e9
  let vh = mean(v(vdd_chain))/2

  let xlo = v(lo)[0,npts-1]
  let xlo_i = v(lo_i)[0,npts-1]
  let xlo_x = v(lo_x)[0,npts-1]
  let alo_pin = 2*sqrt(mean(xlo*cos(wlo*tw))^2 + mean(xlo*sin(wlo*tw))^2)
  let alo_i = 2*sqrt(mean(xlo_i*cos(wlo*tw))^2 + mean(xlo_i*sin(wlo*tw))^2)
  let gain = alo_i/alo_pin
  let duty = 100*mean(xlo_x gt vh)
  let rising = (xlo_x[0,npts-2] lt vh)*(xlo_x[1,npts-1] ge vh)
  let cycles = mean(rising)*(npts - 1)
  let i_in = -1e3*mean(i(vsup_in)[0,npts-1])
  let i_chain = -1e3*mean(i(vsup_chain)[0,npts-1])
  let i_drv = -1e3*mean(i(vsup_drv)[0,npts-1])

  let vlow = 0.4*vh
  let vhigh = 1.6*vh
  meas tran rise20 when v(lo_x)=vlow rise=2
  meas tran rise80 when v(lo_x)=vhigh rise=1 td=$&rise20
  meas tran fall80 when v(lo_x)=vhigh fall=2
  meas tran fall20 when v(lo_x)=vlow fall=1 td=$&fall80
  let rise = (rise80 - rise20)*1e12
  let fall = (fall20 - fall80)*1e12

  echo "lo_amplitude_{$level}dbm_v = $&alo_pin"
  echo "gain_in_{$level}dbm = $&gain"
  echo "duty_{$level}dbm_pct = $&duty"
  echo "lo_x_cycles_{$level}dbm = $&cycles"
  echo "i_in_{$level}dbm_ma = $&i_in"
  echo "i_chain_{$level}dbm_ma = $&i_chain"
  echo "i_drivers_{$level}dbm_ma = $&i_drv"
  echo "rise_{$level}dbm_ps = $&rise"
  echo "fall_{$level}dbm_ps = $&fall"
end

* SLEEP
* en low with the LO at +3 dBm, supply currents averaged over the last 20 LO periods of a 10 ns run.
alterparam alo=0.8934
reset
alter ven dc = 0
let tsleep = 10n - nper*period
tran 1p 10n $&tsleep 1p
linearize i(vsup_in) i(vsup_chain)
let nsleep = length(time) - 1
let i_in_sleep = -1e6*mean(i(vsup_in)[0,nsleep-1])
let i_chain_sleep = -1e6*mean(i(vsup_chain)[0,nsleep-1])
echo "i_in_sleep_ua = $&i_in_sleep"
echo "i_chain_sleep_ua = $&i_chain_sleep"
.endc
.end
