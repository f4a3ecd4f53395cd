LO path block bench, input stage and chain into the core, LO at +3 and -6 dBm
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

* CORE AS THE LOAD OF LO_X
* Switches on vcm and gate biases as in the core at slow_cold, buffer off. The drivers draw from vdd_drv.
vcm cm 0 {vdd/2}
vbn bn 0 {min(vdd/2+0.45, vdd-0.05)}
vbp bp 0 {max(vdd/2-0.45, 0.05)}
xcore lo_x bn bp cm 0 cm cm vdd_bench vdd_bench vdd_drv vdd_bench 0 cutring_core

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
* A one-period window of lo_x is good when its duty is within 50 +/- 3 %, when it reaches below 30 % and
* above 70 % of vdd, and when the same window widened by two points (so that an edge jittering across its
* ends is not lost) crosses vdd/2 upwards and downwards, three times at most. Below 30 % and above 70 %
* of vdd each driver's DC output is within about 1 % of its rail at every locked and crossed corner, so a
* swing across both levels switches each driver fully. bad_windows counts the windows that are not good.
* The window sums come from running means, so counts are compared with a margin of half a sample.
foreach amplitude 0.8934 0.3170
  if $amplitude > 0.5
    set level = p3
  else
    set level = m6
  end
  alterparam alo=$amplitude
  reset
  tran $&grid $&tstop $&tsettle 1.5p
  linearize v(lo) v(lo_i) v(lo_x) v(xcore.drv_n) v(xcore.drv_p) v(vdd_chain) i(vsup_in) i(vsup_chain) i(vsup_drv)
  let npts = length(time) - 1
  let tw = time[0,npts-1]
  let wlo = 2*pi*5.8e9
  let vh = mean(v(vdd_chain))/2

  * EDGES
  * Edges are timed from 30 to 70 % of vdd, the levels of the window test, because at 85 C and 1.08 V
  * lo_x need not reach 20 and 80 %.
  let vlow = 0.6*vh
  let vhigh = 1.4*vh
  meas tran rise30 when v(lo_x)=vlow rise=10
  meas tran rise70 when v(lo_x)=vhigh rise=1 td=$&rise30
  meas tran fall70 when v(lo_x)=vhigh fall=10
  meas tran fall30 when v(lo_x)=vlow fall=1 td=$&fall70
  let rise = (rise70 - rise30)*1e12
  let fall = (fall30 - fall70)*1e12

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

  * SUPPLY CURRENT AT LO AND 2LO
  * Peak amplitudes, which set the share of the supply decoupling that each block gets.
  let ich = i(vsup_chain)[0,npts-1]
  let idr = i(vsup_drv)[0,npts-1]
  let i_chain_lo = 2e3*sqrt(mean(ich*cos(wlo*tw))^2 + mean(ich*sin(wlo*tw))^2)
  let i_chain_2lo = 2e3*sqrt(mean(ich*cos(2*wlo*tw))^2 + mean(ich*sin(2*wlo*tw))^2)
  let i_drv_lo = 2e3*sqrt(mean(idr*cos(wlo*tw))^2 + mean(idr*sin(wlo*tw))^2)
  let i_drv_2lo = 2e3*sqrt(mean(idr*cos(2*wlo*tw))^2 + mean(idr*sin(2*wlo*tw))^2)

  let m = npts - 1
  let index = vector(m) + 1
  let c_rise = avg(rising)*index
  let c_fall = avg(falling)*index
  let c_high = avg(high[1,npts-1])*index
  let c_below = avg(xlo_x[1,npts-1] lt vlow)*index
  let c_above = avg(xlo_x[1,npts-1] gt vhigh)*index
  let w_rise = c_rise[nwin+2,m-1] - c_rise[0,m-3-nwin]
  let w_fall = c_fall[nwin+2,m-1] - c_fall[0,m-3-nwin]
  let w_duty = (c_high[nwin+2,m-1] - c_high[2,m-1-nwin])/nwin
  let w_low = c_below[nwin+2,m-1] - c_below[2,m-1-nwin]
  let w_high = c_above[nwin+2,m-1] - c_above[2,m-1-nwin]
  let w_good = (w_rise gt 0.5)*(w_fall gt 0.5)*(w_rise + w_fall lt 3.5)*(w_low gt 0.5)*(w_high gt 0.5)*(abs(w_duty - 0.5) lt 0.03)
  let bad_windows = length(w_good) - mean(w_good)*length(w_good)
  let lo_x_min = vecmin(xlo_x)
  let lo_x_max = vecmax(xlo_x)
  let lo_x_swing = 50*(lo_x_max - lo_x_min)/vh
  let drv_n = v(xcore.drv_n)[0,npts-1]
  let drv_p = v(xcore.drv_p)[0,npts-1]
  let drv_n_swing = 50*(vecmax(drv_n) - vecmin(drv_n))/vh
  let drv_p_swing = 50*(vecmax(drv_p) - vecmin(drv_p))/vh

  echo "lo_amplitude_{$level}dbm_v = $&alo_pin"
  echo "gain_in_{$level}dbm = $&gain"
  echo "lo_x_cycles_{$level}dbm = $&cycles"
  echo "duty_{$level}dbm_pct = $&duty"
  echo "bad_windows_{$level}dbm = $&bad_windows"
  echo "lo_x_min_{$level}dbm_v = $&lo_x_min"
  echo "lo_x_max_{$level}dbm_v = $&lo_x_max"
  echo "lo_x_swing_{$level}dbm_pct = $&lo_x_swing"
  echo "drv_n_swing_{$level}dbm_pct = $&drv_n_swing"
  echo "drv_p_swing_{$level}dbm_pct = $&drv_p_swing"
  echo "rise_{$level}dbm_ps = $&rise"
  echo "fall_{$level}dbm_ps = $&fall"
  echo "i_in_{$level}dbm_ma = $&i_in"
  echo "i_chain_{$level}dbm_ma = $&i_chain"
  echo "i_drivers_{$level}dbm_ma = $&i_drv"
  echo "p_chain_drivers_{$level}dbm_mw = $&p_chain_drv"
  echo "i_chain_lo_{$level}dbm_ma = $&i_chain_lo"
  echo "i_chain_2lo_{$level}dbm_ma = $&i_chain_2lo"
  echo "i_drivers_lo_{$level}dbm_ma = $&i_drv_lo"
  echo "i_drivers_2lo_{$level}dbm_ma = $&i_drv_2lo"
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
  let c_below = avg(x[1,m] lt 0.6*vh)*index
  let c_above = avg(x[1,m] gt 1.4*vh)*index
  let w_rise = c_rise[nwin+2,m-1] - c_rise[0,m-3-nwin]
  let w_fall = c_fall[nwin+2,m-1] - c_fall[0,m-3-nwin]
  let w_duty = (c_high[nwin+2,m-1] - c_high[2,m-1-nwin])/nwin
  let w_low = c_below[nwin+2,m-1] - c_below[2,m-1-nwin]
  let w_high = c_above[nwin+2,m-1] - c_above[2,m-1-nwin]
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
