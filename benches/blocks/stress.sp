core gate stress, steady state at +3 dBm LO and through wake-up with the LO running
.include $ROOT/cells/cutring.sp
.param fbb=150e6 flo=5.8e9 pin_dbm=-15 lo_dbm=3
.param en_in0={vdd} en_in1=0 ten=20n sequenced=0
.include $ROOT/benches/fixture.sp

* BASEBAND FROM A FLOATING 100 OHM SOURCE
vbb bb_s1 bb_s2 sin(0 {sqrt(8*100*1e-3*10**(pin_dbm/10))} {fbb})
rbb1 bb_s1 bbp 50
rbb2 bb_s2 bbn 50

.control
set num_threads=1
option numdgt=7

* THIN-OXIDE LIMIT
* |VGS| of at most 1.65 V at 125 C for the low-voltage nMOS and pMOS, SG13G2 Process Specification
* Rev. 1.2, sections 2.1 and 2.2 (libs.doc/doc/SG13G2_os_process_spec.pdf in the kit).
set limit = 1.65
set worst = 0
set over = 0

* WAKE-UP AND STEADY STATE
* The wake-up run starts asleep with the LO running, en rises at 20 ns, and every sample up to 150 ns
* counts. Steady state is taken from 10 to 50 ns of a run with en high from the operating point.
foreach run 1 2
  if $run = 2
    alterparam en_in0=0
    reset
  end

  * Gate-source and gate-drain voltage of each switch and driver device, from the kit model's own
  * terminal voltages, in which source and drain follow the instantaneous polarity. The device names
  * hold for the schematic core only. The list is given again after reset, which drops it.
  save @n.xdut.xcore.xmn1.nsg13_lv_nmos[vgs] @n.xdut.xcore.xmn1.nsg13_lv_nmos[vds]
  save @n.xdut.xcore.xmn2.nsg13_lv_nmos[vgs] @n.xdut.xcore.xmn2.nsg13_lv_nmos[vds]
  save @n.xdut.xcore.xdrvn_n.nsg13_lv_nmos[vgs] @n.xdut.xcore.xdrvn_n.nsg13_lv_nmos[vds]
  save @n.xdut.xcore.xdrvp_n.nsg13_lv_nmos[vgs] @n.xdut.xcore.xdrvp_n.nsg13_lv_nmos[vds]
  save @n.xdut.xcore.xmp1.nsg13_lv_pmos[vgs] @n.xdut.xcore.xmp1.nsg13_lv_pmos[vds]
  save @n.xdut.xcore.xmp2.nsg13_lv_pmos[vgs] @n.xdut.xcore.xmp2.nsg13_lv_pmos[vds]
  save @n.xdut.xcore.xdrvn_p.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdrvn_p.nsg13_lv_pmos[vds]
  save @n.xdut.xcore.xdrvp_p.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdrvp_p.nsg13_lv_pmos[vds]
  save @n.xdut.xcore.xclamp.nsg13_lv_pmos[vgs] @n.xdut.xcore.xclamp.nsg13_lv_pmos[vds]
  save v(en)

  if $run = 1
    set label = wake
    tran 1p 150n 0 2p
    let counted = time ge 0
  else
    set label = steady
    tran 1p 50n 0 2p
    let counted = time ge 10n
  end
  foreach kind 1 2
    if $kind = 1
      set model = nmos
      set devices = ( xmn1 xmn2 xdrvn_n xdrvp_n )
    else
      set model = pmos
      set devices = ( xmp1 xmp2 xdrvn_p xdrvp_p xclamp )
    end
    foreach device $devices
      let vgs = @n.xdut.xcore.{$device}.nsg13_lv_{$model}[vgs]
      let vds = @n.xdut.xcore.{$device}.nsg13_lv_{$model}[vds]
      let samples = length(vgs)
      if samples < 2
        echo "ERROR: the terminal voltages of $device were not saved along the run"
      end
      let peak_gs = vecmax(abs(vgs)*counted)
      let peak_gd = vecmax(abs(vgs - vds)*counted)
      echo "{$device}_vgs_{$label}_v = $&peak_gs"
      echo "{$device}_vgd_{$label}_v = $&peak_gd"
      let worst = $worst
      let worst = (peak_gs gt worst)*peak_gs + (peak_gs le worst)*worst
      let worst = (peak_gd gt worst)*peak_gd + (peak_gd le worst)*worst
      let over = $over + (peak_gs gt $limit) + (peak_gd gt $limit)
      set worst = $&worst
      set over = $&over
    end
  end
end

let margin = $limit - $worst
echo "stress_max_v = $worst"
echo "stress_over_count = $over"
echo "stress_margin_v = $&margin"
.endc
.end
