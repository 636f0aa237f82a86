cfd_blr hold leakage at ss, 3.0 v, 85 c: the junction current that the held null node loses, and its drift
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 85
.include cfd_blr.spice
.option method=gear reltol=1e-4
.param supply=3.0

* the restorer at rest with its null switched off (nul low) and the hold node forced by vhold. The
* source's own current is not read: at femtoamperes it is below the solver's resolution. The hold node
* carries the drain junction of MW2 (bottom, STI and gate edge), the gates of MX1 and MV1 (no gate
* current in the kit's model of these devices) and the caps (no leakage in the kit's model), so the
* leakage is MW2's drain junction current, read from the device
vdd vdd 0 {supply}
vss vss 0 0
vref vref 0 {supply-0.8}
vrp rp vref 0
vrn rn vref 0
iib 0 ib 10u
xblr vdd vss ib vref sp sn xp xn rp rn eq eq nul cfd_blr
veq eq vss 2.6
vnul nul 0 0
rxp xp vref 2k
rxn xn vref 2k
vhold xblr.vnul 0 1.0

.control
set num_threads=1
* hold at its zero-correction point and 0.1 v either side
foreach offset 0 -0.1 0.1
  op
  let target = v(xblr.vnref) + $offset
  set target = $&target
  alter vhold dc = $target
  op
  let v_hold = v(xblr.vnul)
  let leak_a = -(@n.xblr.xmw2.nsg13_hv_nmos[ijdbot] + @n.xblr.xmw2.nsg13_hv_nmos[ijdsti] + @n.xblr.xmw2.nsg13_hv_nmos[ijdgat])
  let gates = @n.xblr.xmv1.nsg13_hv_pmos[igs] + @n.xblr.xmv1.nsg13_hv_pmos[igd] + @n.xblr.xmx1.nsg13_hv_pmos[igs] + @n.xblr.xmx1.nsg13_hv_pmos[igd]
  * 3.15 pf of hold (ch1 and ch2), 0.075 mv at the comparator input per mv of hold
  let drift_mv_per_min = leak_a / 3.15e-12 * 60 * 1e3
  let input_mv_per_min = drift_mv_per_min * 0.075
  print v_hold leak_a gates drift_mv_per_min input_mv_per_min
end
.endc
.end
