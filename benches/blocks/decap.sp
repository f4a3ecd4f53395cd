supply decoupling candidates, one 31.2 x 31.2 um tile each
* A MOS tile is five rows of 5 um fingers, each row as long as the kit's PCell outline allows (finger
* pitch L + 0.38 um), which leaves 4.4 um across the tile for the gate straps and taps. The thick-oxide
* tile has four rows, because its PCell is 0.68 um taller. The MIM tile is one 30 um cap_cmim, whose
* Metal5 outline is the tile, and the MIM-over-MOS tile puts that MIM over the pMOS tile with L = 1 um.
* Every MOS has rfmode=1, the kit's card with non-quasi-static channel and gate resistance. The standard
* card is quasi-static and reads a series resistance a hundred times lower at these lengths. Each tile
* is m copies of one finger, because the RF card gives a device one gate resistance that does not fall
* with ng. Eight fingers as one device read twice the series resistance of eight copies of one finger.

* nMOS, gate on vdd, source, drain and bulk on vss
vn_l05 t_n_l05 0 dc {vdd} ac 1
xn_l05 0 t_n_l05 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=175 rfmode=1 ; 35 fingers a row
vn_l1 t_n_l1 0 dc {vdd} ac 1
xn_l1 0 t_n_l1 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=110 rfmode=1 ; 22 fingers a row
vn_l2 t_n_l2 0 dc {vdd} ac 1
xn_l2 0 t_n_l2 0 0 sg13_lv_nmos w=5u l=2u ng=1 m=60 rfmode=1 ; 12 fingers a row
vn_l4 t_n_l4 0 dc {vdd} ac 1
xn_l4 0 t_n_l4 0 0 sg13_lv_nmos w=5u l=4u ng=1 m=35 rfmode=1 ; 7 fingers a row

* pMOS, gate on vss, source, drain and well on vdd
vp_l05 t_p_l05 0 dc {vdd} ac 1
xp_l05 t_p_l05 0 t_p_l05 t_p_l05 sg13_lv_pmos w=5u l=0.5u ng=1 m=175 rfmode=1
vp_l1 t_p_l1 0 dc {vdd} ac 1
xp_l1 t_p_l1 0 t_p_l1 t_p_l1 sg13_lv_pmos w=5u l=1u ng=1 m=110 rfmode=1
vp_l2 t_p_l2 0 dc {vdd} ac 1
xp_l2 t_p_l2 0 t_p_l2 t_p_l2 sg13_lv_pmos w=5u l=2u ng=1 m=60 rfmode=1
vp_l4 t_p_l4 0 dc {vdd} ac 1
xp_l4 t_p_l4 0 t_p_l4 t_p_l4 sg13_lv_pmos w=5u l=4u ng=1 m=35 rfmode=1

* THICK-OXIDE nMOS
vhv_l05 t_hv_l05 0 dc {vdd} ac 1
xhv_l05 0 t_hv_l05 0 0 sg13_hv_nmos w=5u l=0.5u ng=1 m=136 rfmode=1 ; 34 fingers a row

* MIM, bottom plate on vss
vmim t_mim 0 dc {vdd} ac 1
xmim t_mim 0 cap_cmim w=30u l=30u

* MIM OVER pMOS
vmimos t_mimos 0 dc {vdd} ac 1
xmimos_p t_mimos 0 t_mimos t_mimos sg13_lv_pmos w=5u l=1u ng=1 m=110 rfmode=1
xmimos_c t_mimos 0 cap_cmim w=30u l=30u

.control
set num_threads=1
set tiles = ( n_l05 n_l1 n_l2 n_l4 p_l05 p_l1 p_l2 p_l4 hv_l05 mim mimos )
let tile_um2 = 31.2*31.2

* LEAKAGE
op
foreach tile $tiles
  let leak_$tile = -i(v$tile)
end

* CAPACITANCE
ac lin 1 100e6 100e6
foreach tile $tiles
  let c_$tile = imag(-i(v$tile))/(2*pi*100e6)
end

* SERIES RESISTANCE AT THE LO
* esr20p is the series resistance of as many tiles in parallel as make 20 pF at 5.8 GHz.
ac lin 1 5.8e9 5.8e9
foreach tile $tiles
  let z = 1/(-i(v$tile))
  let c5g8 = -1/(2*pi*5.8e9*imag(z))
  let esr20p = real(z)*c5g8/20e-12
  let density = ac1.c_$tile*1e15/tile_um2
  let density5g8 = c5g8*1e15/tile_um2
  let leak = op1.leak_$tile*1e9/(ac1.c_$tile*1e12)
  echo "c_{$tile}_ff_um2 = $&density"
  echo "c5g8_{$tile}_ff_um2 = $&density5g8"
  echo "esr20p_{$tile}_ohm = $&esr20p"
  echo "leak_{$tile}_na_pf = $&leak"
end
.endc
.end
