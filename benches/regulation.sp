* Licora output over the load range, enables held on

.include ../circuits/licora.spice
.include fixture.spice
.include enables_on.spice
.include nodeset_on.spice
.include island_load.spice
.include sg13g2_stdcell.spice

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora

viset iset 0 dc 0.1m
xload vout iset island_load

.control
save v(vout) v(xdut.xcore.gate) v(pg) @n.xdut.xcore.xea.xrc_push.nsg13_hv_pmos[ids] @n.xdut.xcore.xea.xrc_pull.nsg13_hv_nmos[ids]
dc viset 0.1m 10m 0.1m
* net current of the ripple-cancellation stage into the gate
let stage_net = 1e6 * (@n.xdut.xcore.xea.xrc_push.nsg13_hv_pmos[ids] - @n.xdut.xcore.xea.xrc_pull.nsg13_hv_nmos[ids])
meas dc stage_net_max_ua max stage_net
meas dc stage_net_min_ua min stage_net
if abs(stage_net_max_ua) > abs(stage_net_min_ua)
  let stage_net_ua = stage_net_max_ua
else
  let stage_net_ua = stage_net_min_ua
end
print stage_net_ua
meas dc vout_min_v min v(vout)
meas dc vout_max_v max v(vout)
meas dc gate_min_v min v(xdut.xcore.gate)
meas dc gate_max_v max v(xdut.xcore.gate)
meas dc pg_min_v min v(pg)
.endc
