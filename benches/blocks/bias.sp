bias block bench
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* ENABLE DRIVER
* The op point runs with en high. The transient starts asleep and en rises at 60 ns.
vin enin 0 dc 0 pulse({vdd} 0 60n 100p 100p 1 2)
xdrv_p en enin vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
xdrv_n en enin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* REFERENCE GENERATOR
* A pMOS mirror on its own supplies. vgen_out carries only the current into the iref pin.
vgen gen 0 {vdd}
vgen_out gen_out 0 {vdd}
iref_ideal gate_ref 0 50u
xgen_d gate_ref gate_ref gen gen sg13_lv_pmos w=80u l=2u ng=8
xgen_o iref gate_ref gen_out gen_out sg13_lv_pmos w=80u l=2u ng=8

* BLOCKS UNDER TEST
xbias iref en vcm vbn vbp vbuf vtail ena enb vdd 0 cutring_bias
xbb bbp bbn vcm ena enb vdd 0 cutring_bb

* BASEBAND SOURCE
* Floating 100 ohm differential source at zero signal.
vbb src_p src_n 0
rsrc_p src_p bbp 50
rsrc_n src_n bbn 50

* TAIL LOAD
xtail tail_d vtail 0 0 sg13_lv_nmos w=280u l=0.26u ng=70
vtail_d tail_d 0 0.25

* SWITCH GATE NETWORKS
* The drivers' mean steps by 0.4 V at 250 ns, as when the LO starts.
vdrv_n drv_n 0 pulse(0 0.4 250n 100p 100p 1 2)
vdrv_p drv_p 0 pulse(0 0.4 250n 100p 100p 1 2)
xrbn vbn gate_n 0 rppd w=0.5u l=1.7u
xcgn gate_n drv_n cap_cmim w=20.8u l=20.8u
xrbp vbp gate_p 0 rppd w=0.5u l=1.7u
xcgp gate_p drv_p cap_cmim w=31.6u l=31.6u

* BUFFER GATE LOAD
* Gate resistors, Crf and the pair of the core. Crf's far side is on vcm, as through the switches.
* The pair sources are fed by an ideal 7 mA sink, so pair_s is the tail drain that vbuf sets.
* The sink fades out below 50 mV so that the asleep operating point converges.
xrgp vbuf buf_gp 0 rppd w=0.5u l=4u
xrgn vbuf buf_gn 0 rppd w=0.5u l=4u
xcrfp buf_gp vcm cap_cmim w=30u l=30u
xcrfn buf_gn vcm cap_cmim w=30u l=30u
xpair_p pair_d buf_gp pair_s 0 sg13_lv_nmos w=96u l=0.13u ng=24
xpair_n pair_d buf_gn pair_s 0 sg13_lv_nmos w=96u l=0.13u ng=24
vpair_d pair_d 0 {vdd-0.44}
bsink pair_s 0 i=7m*tanh(max(v(pair_s),0)/20m)

.csparam vdd_half={vdd/2}

.control
set num_threads=1
option numdgt=7

* OPERATING POINT
op
let idd_ma = -i(vdd)*1e3
let tail_ma = -i(vtail_d)*1e3
let iref_ua = -i(vgen_out)*1e6
let vbn_below_vdd = 2*vdd_half - v(vbn)
echo "vcm = $&v(vcm)"
echo "vbn = $&v(vbn)"
echo "vbn_below_vdd = $&vbn_below_vdd"
echo "vbp = $&v(vbp)"
echo "vbuf = $&v(vbuf)"
echo "vtail = $&v(vtail)"
echo "tail_drain = $&v(pair_s)"
echo "iref_pin = $&v(iref)"
echo "tail_ma = $&tail_ma"
echo "idd_ma = $&idd_ma"
echo "iref_ua = $&iref_ua"

* Tail current with its drain where vbuf puts it
let drain_set = v(pair_s)
alter vtail_d dc = $&drain_set
op
let tail_set_ma = -i(vtail_d)*1e3
echo "tail_ma_at_drain = $&tail_set_ma"
alter vtail_d dc = 0.25

* TRANSIENT
* Asleep from the start, en rises at 60 ns, the gate networks' drivers step at 250 ns.
save v(en) v(vcm) v(vbn) v(vbp) v(vbuf) v(vtail) v(pair_s) v(gate_n) v(gate_p) i(vdd) i(vgen_out) i(vtail_d)
tran 20p 400n 0 50p
let tail = -i(vtail_d)
let idd = -i(vdd)
let igen = -i(vgen_out)
let gate_n_rel = v(gate_n) - v(vcm)
let gate_p_rel = v(gate_p) - v(vcm)
linearize v(en) v(vcm) v(vbn) v(vbp) v(vbuf) v(vtail) v(pair_s) v(gate_n) v(gate_p) tail idd igen gate_n_rel gate_p_rel
let step = 20p
let i20 = 20n/step
let i55 = 55n/step
let i245 = 245n/step
let i399 = 399n/step

* Sleep levels and currents, averaged from 20 to 55 ns
foreach node vtail vbuf vbn vbp vcm
  let wave = v($node)
  let level = mean(wave[i20,i55])
  echo "{$node}_sleep = $&level"
end
let idd_sleep_ua = mean(idd[i20,i55])*1e6
let iref_sleep_ua = mean(igen[i20,i55])*1e6
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "iref_sleep_ua = $&iref_sleep_ua"

* Wake. t63 is the last time an output stood below 63 % of its move from its sleep level to its level
* at 245 ns; settle is the last time it was more than 10 mV (tail current 2 %) from that level.
let t_en = vecmin(time + (v(en) lt vdd_half))
let awake = (time gt t_en) and (time lt 245n)
foreach node vtail vbuf pair_s vbn vbp tail
  if $node eq tail
    let wave = tail
    let band = 0.02*wave[i245]
  else
    let wave = v($node)
    let band = 10m
  end
  let final = wave[i245]
  let move = (wave - wave[i55])/(final - wave[i55])
  let t63_ns = (vecmax(time*(move lt 0.632)*awake) - t_en)*1e9
  let settle_ns = (vecmax(time*(abs(wave - final) gt band)*awake) - t_en)*1e9
  echo "t63_{$node}_ns = $&t63_ns"
  echo "settle_{$node}_ns = $&settle_ns"
end

* vcm starts and ends at mid-supply, but takes the charge of the buffer's coupling capacitors at wake.
let error = abs(v(vcm) - v(vcm)[i245])*awake
let peak = vecmax(error)
let t_peak = vecmin(time + (error lt peak))
let vcm_wake_step_mv = peak*1e3
let vcm_wake_tau_ns = (vecmax(time*(error gt peak/exp(1))) - t_peak)*1e9
let vcm_settle_ns = (vecmax(time*(error gt 10m)) - t_en)*1e9
echo "vcm_wake_step_mv = $&vcm_wake_step_mv"
echo "vcm_wake_tau_ns = $&vcm_wake_tau_ns"
echo "settle_vcm_ns = $&vcm_settle_ns"

* LO start. Last time each gate mean, taken against vcm and alone, was outside 1/e of its first
* excursion and outside 8 mV of its level at 399 ns.
let lo_on = time gt 250n
foreach node gate_n_rel gate_p_rel gate_n gate_p vbn vbp vcm
  if $node eq gate_n_rel
    let wave = gate_n_rel
  else
    if $node eq gate_p_rel
      let wave = gate_p_rel
    else
      let wave = v($node)
    end
  end
  let error = abs(wave - wave[i399])*lo_on
  let peak = vecmax(error)
  let step_mv = peak*1e3
  let tau_ns = (vecmax(time*(error gt peak/exp(1))) - 250n)*1e9
  let within_8mv_ns = (vecmax(time*(error gt 8m)) - 250n)*1e9
  echo "lo_step_{$node}_mv = $&step_mv"
  echo "lo_tau_{$node}_ns = $&tau_ns"
  echo "lo_8mv_{$node}_ns = $&within_8mv_ns"
end
.endc
.end
