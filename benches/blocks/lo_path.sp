LO path block bench, input stage and chain into the core driver loads, LO at +3 and -6 dBm
.param alo=0.8934 flo=5.8e9
.param en0=1 en1=1 ton=2n

* SUPPLIES
* Each branch has its own source so that its current can be read.
vsup_in vdd_in 0 {vdd}
vsup_chain vdd_chain 0 {vdd}
vsup_drv vdd_drv 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

* ENABLE
* en steps from en0 to en1 (in units of vdd) at ton, through kit inverters as in the macro.
ven en 0 pwl(0 {en0*vdd} {ton} {en0*vdd} {ton+20p} {en1*vdd})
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
* The core's drivers with their coupling caps into kit gates of the switch pairs' size
* (0.13 pF behind Ccn, 0.30 pF behind Ccp at tt), biased as the core biases them.
vcm cm 0 {vdd/2}
vbn bn 0 {min(vdd/2+0.45, vdd-0.05)}
vbp bp 0 {max(vdd/2-0.45, 0.05)}
xdrvn_n dn lo_x 0 0 sg13_lv_nmos w=7.5u l=0.13u ng=2
xdrvn_p dn lo_x vdd_drv vdd_drv sg13_lv_pmos w=19u l=0.13u ng=5
xccn gn dn cap_cmim w=19u l=19u
xgn1 cm gn cm 0 sg13_lv_nmos w=62u l=0.13u ng=12
xgn2 cm gn cm 0 sg13_lv_nmos w=62u l=0.13u ng=12
xrbn bn gn 0 rppd w=0.5u l=1.6u b=0
xdrvp_n dp lo_x 0 0 sg13_lv_nmos w=17u l=0.13u ng=4
xdrvp_p dp lo_x vdd_drv vdd_drv sg13_lv_pmos w=43u l=0.13u ng=10
xccp gp dp cap_cmim w=29u l=29u
xgp1 cm gp cm vdd_drv sg13_lv_pmos w=148u l=0.13u ng=30
xgp2 cm gp cm vdd_drv sg13_lv_pmos w=148u l=0.13u ng=30
xrbp bp gp 0 rppd w=0.5u l=1.6u b=0

.control
set num_threads=1

* The output grid holds exactly 256 points per LO period, so a 256-point window is one period.
let period = 1/5.8e9
let grid = period/256
let nwin = 256
let nper = 20
let tsettle = 15n
let tstop = tsettle + nper*period

* QUIESCENT
alterparam alo=0
reset
op
let iq = -i(vsup_in)*1e3
echo "i_in_quiescent_ma = $&iq"

* STEADY STATE AT BOTH LO LEVELS
* Every one-period window of lo_x must reach below 10 % and above 90 % of vdd and have a duty within
* 50 +/- 3 %, and the same window widened by two points (so that an edge jittering across its ends is not
* lost) must cross vdd/2 upwards and downwards, three times at most. bad_windows counts the windows that
* fail. The window sums come from running means, so counts are compared with a margin of half a sample.
foreach amplitude 0.8934 0.3170
  if $amplitude > 0.5
    set level = p3
  else
    set level = m6
  end
  alterparam alo=$amplitude
  reset
  tran $&grid $&tstop $&tsettle 1.5p
  linearize v(lo) v(lo_i) v(lo_x) v(vdd_chain) i(vsup_in) i(vsup_chain) i(vsup_drv)
  let npts = length(time) - 1
  let tw = time[0,npts-1]
  let wlo = 2*pi*5.8e9
  let vh = mean(v(vdd_chain))/2
  let vlow = 0.4*vh
  let vhigh = 1.6*vh
  meas tran rise20 when v(lo_x)=vlow rise=10
  meas tran rise80 when v(lo_x)=vhigh rise=1 td=$&rise20
  meas tran fall80 when v(lo_x)=vhigh fall=10
  meas tran fall20 when v(lo_x)=vlow fall=1 td=$&fall80
  let rise = (rise80 - rise20)*1e12
  let fall = (fall20 - fall80)*1e12

  let xlo = v(lo)[0,npts-1]
  let xlo_i = v(lo_i)[0,npts-1]
  let xlo_x = v(lo_x)[0,npts-1]
  let alo_pin = 2*sqrt(mean(xlo*cos(wlo*tw))^2 + mean(xlo*sin(wlo*tw))^2)
  let alo_i = 2*sqrt(mean(xlo_i*cos(wlo*tw))^2 + mean(xlo_i*sin(wlo*tw))^2)
  let gain = alo_i/alo_pin
  let duty = 100*mean(xlo_x gt vh)
  let high = xlo_x gt vh
  let rising = high[1,npts-1] gt high[0,npts-2]
  let falling = high[1,npts-1] lt high[0,npts-2]
  let cycles = mean(rising)*length(rising)
  let i_in = -1e3*mean(i(vsup_in)[0,npts-1])
  let i_chain = -1e3*mean(i(vsup_chain)[0,npts-1])
  let i_drv = -1e3*mean(i(vsup_drv)[0,npts-1])
  let p_chain_drv = mean(v(vdd_chain))*(i_chain + i_drv)

  let m = npts - 1
  let index = vector(m) + 1
  let c_rise = avg(rising)*index
  let c_fall = avg(falling)*index
  let c_high = avg(high[1,npts-1])*index
  let c_low10 = avg(xlo_x[1,npts-1] lt 0.2*vh)*index
  let c_high90 = avg(xlo_x[1,npts-1] gt 1.8*vh)*index
  let w_rise = c_rise[nwin+2,m-1] - c_rise[0,m-3-nwin]
  let w_fall = c_fall[nwin+2,m-1] - c_fall[0,m-3-nwin]
  let w_duty = (c_high[nwin+2,m-1] - c_high[2,m-1-nwin])/nwin
  let w_low = c_low10[nwin+2,m-1] - c_low10[2,m-1-nwin]
  let w_high = c_high90[nwin+2,m-1] - c_high90[2,m-1-nwin]
  let w_good = (w_rise gt 0.5)*(w_fall gt 0.5)*(w_rise + w_fall lt 3.5)*(w_low gt 0.5)*(w_high gt 0.5)*(abs(w_duty - 0.5) lt 0.03)
  let bad_windows = length(w_good) - mean(w_good)*length(w_good)
  let lo_x_min = vecmin(xlo_x)
  let lo_x_max = vecmax(xlo_x)

  echo "lo_amplitude_{$level}dbm_v = $&alo_pin"
  echo "gain_in_{$level}dbm = $&gain"
  echo "lo_x_cycles_{$level}dbm = $&cycles"
  echo "duty_{$level}dbm_pct = $&duty"
  echo "bad_windows_{$level}dbm = $&bad_windows"
  echo "lo_x_min_{$level}dbm_v = $&lo_x_min"
  echo "lo_x_max_{$level}dbm_v = $&lo_x_max"
  echo "rise_{$level}dbm_ps = $&rise"
  echo "fall_{$level}dbm_ps = $&fall"
  echo "i_in_{$level}dbm_ma = $&i_in"
  echo "i_chain_{$level}dbm_ma = $&i_chain"
  echo "i_drivers_{$level}dbm_ma = $&i_drv"
  echo "p_chain_drivers_{$level}dbm_mw = $&p_chain_drv"
end

* WAKE-UP, AND NO FREE RUNNING WITHOUT LO
* en rises at 2 ns from sleep. With the LO at -6 dBm, t_wake_lo_x runs from ena at vdd/2 to the end of
* the last bad one-period window of lo_x. With no LO, lo_x and lo_i must stay still over the last 20 ns
* of a 60 ns run.
alterparam en0=0
alterparam en1=1
foreach amplitude 0.3170 0
  alterparam alo=$amplitude
  reset
  if $amplitude > 0.1
    tran $&grid 40n 0 1.5p
  else
    tran $&grid 60n 0 1.5p
  end
  linearize v(lo_x) v(lo_i) v(ena) v(vdd_chain) i(vsup_chain) i(vsup_drv)
  let vh = mean(v(vdd_chain))/2
  meas tran t_ena when v(ena)=vh rise=1
  let npts = length(time)
  let m = npts - 1
  let x = v(lo_x)
  let high = x gt vh
  let rising = high[1,m] gt high[0,m-1]
  let falling = high[1,m] lt high[0,m-1]
  let index = vector(m) + 1
  let c_rise = avg(rising)*index
  let c_fall = avg(falling)*index
  let c_high = avg(high[1,m])*index
  let c_low10 = avg(x[1,m] lt 0.2*vh)*index
  let c_high90 = avg(x[1,m] gt 1.8*vh)*index
  let w_rise = c_rise[nwin+2,m-1] - c_rise[0,m-3-nwin]
  let w_fall = c_fall[nwin+2,m-1] - c_fall[0,m-3-nwin]
  let w_duty = (c_high[nwin+2,m-1] - c_high[2,m-1-nwin])/nwin
  let w_low = c_low10[nwin+2,m-1] - c_low10[2,m-1-nwin]
  let w_high = c_high90[nwin+2,m-1] - c_high90[2,m-1-nwin]
  let w_good = (w_rise gt 0.5)*(w_fall gt 0.5)*(w_rise + w_fall lt 3.5)*(w_low gt 0.5)*(w_high gt 0.5)*(abs(w_duty - 0.5) lt 0.03)
  let tend = time[nwin+3,m]
  if $amplitude > 0.1
    if w_good[length(w_good)-1] < 0.5
      echo "ERROR: lo_x is not toggling correctly at the end of the wake-up run"
    else
      let t_wake = (vecmax((1 - w_good)*tend) - t_ena)*1e9
      echo "t_wake_lo_x_ns = $&t_wake"
    end
  else
    let late = time ge 40n
    let nlate = mean(late)*length(late)
    let x_late = x[npts-nlate,m]
    let i_late = v(lo_i)[npts-nlate,m]
    let r_late = rising[m-nlate,m-1]
    let nolo_lo_x_pp = vecmax(x_late) - vecmin(x_late)
    let nolo_lo_i_pp = vecmax(i_late) - vecmin(i_late)
    let nolo_cycles = mean(r_late)*length(r_late)
    let nolo_lo_x = mean(x_late)
    let nolo_i_chain = -1e3*mean(i(vsup_chain)[npts-nlate,m])
    let nolo_i_drv = -1e3*mean(i(vsup_drv)[npts-nlate,m])
    echo "nolo_lo_x_pp_v = $&nolo_lo_x_pp"
    echo "nolo_lo_i_pp_v = $&nolo_lo_i_pp"
    echo "nolo_lo_x_crossings = $&nolo_cycles"
    echo "nolo_lo_x_v = $&nolo_lo_x"
    echo "nolo_i_chain_ma = $&nolo_i_chain"
    echo "nolo_i_drivers_ma = $&nolo_i_drv"
  end
end

* SLEEP
* en low with the LO at +3 dBm. Supply currents are averaged over the last 20 LO periods of a 10 ns run,
* and every chain node named here must stay still over that window.
alterparam en0=0
alterparam en1=0
alterparam alo=0.8934
reset
let tsleep = 10n - nper*period
tran $&grid 10n $&tsleep 1.5p
linearize i(vsup_in) i(vsup_chain) i(vsup_drv) v(lo_i) v(lo_x) v(xchain.amp1) v(xchain.drv1) v(xchain.drv2)
let nsleep = length(time) - 1
let i_in_sleep = -1e6*mean(i(vsup_in)[0,nsleep-1])
let i_chain_sleep = -1e6*mean(i(vsup_chain)[0,nsleep-1])
let i_drv_sleep = -1e6*mean(i(vsup_drv)[0,nsleep-1])
let sleep_lo_i_pp = vecmax(v(lo_i)) - vecmin(v(lo_i))
let sleep_lo_x_pp = vecmax(v(lo_x)) - vecmin(v(lo_x))
let pp1 = vecmax(v(xchain.amp1)) - vecmin(v(xchain.amp1))
let pp2 = vecmax(v(xchain.drv1)) - vecmin(v(xchain.drv1))
let pp3 = vecmax(v(xchain.drv2)) - vecmin(v(xchain.drv2))
let sleep_chain_pp = vecmax(pp1 + pp2 + pp3)
echo "i_in_sleep_ua = $&i_in_sleep"
echo "i_chain_sleep_ua = $&i_chain_sleep"
echo "i_drivers_sleep_ua = $&i_drv_sleep"
echo "sleep_lo_i_pp_v = $&sleep_lo_i_pp"
echo "sleep_chain_pp_v = $&sleep_chain_pp"
echo "sleep_lo_x_pp_v = $&sleep_lo_x_pp"
.endc
.end
