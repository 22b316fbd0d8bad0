regulator line and load regulation, start-up and drain margins
* ----------------------------------------------------------------------------
* regulator_line.sp: rail against supply and load, start-up, margins
* ----------------------------------------------------------------------------

* Each supply runs two transients. The first ramps the supply with RUN low,
* enables at 8 us with no load, steps the load to 3 uA at 20 us and
* disables at 35 us. The second ramps the supply from zero over 10 us and
* raises RUN as the supply passes 1.25 V, the lowest release of the
* power-on reset, so that the rail starts while the supply still climbs.

.param supply = {vdd}
.param heavy  = 3u

* ---------------------------------------------------------------- supplies and drive
vsupply vdd     0      pwl(0 0 5u {supply})
vcorner corner  0      {vdd}
vrundrv rundrv  0      pwl(0 0 8u 0 8.01u {supply} 35u {supply} 35.01u 0)
vrunbdr runbdrv 0      pwl(0 0 5u {supply} 8u {supply} 8.01u 0 35u 0 35.01u {supply})
rrun    rundrv  run    1k
rrunb   runbdrv runb   1k
vsource refsrc  0      {vref}
rsource refsrc  vref   5k

* bias sink and ring load
ibias   ireg    0      pwl(0 0 8u 0 8.01u 200n 35u 200n 35.01u 0)
iload   vrail   0      pwl(0 0 20u 0 20.1u {heavy} 35u {heavy} 35.01u 0)

* ---------------------------------------------------------------- device under test
xdut vdd 0 vref run runb ireg vrail regulator

.save v(vrail) v(corner) i(vsupply) v(xdut.tail) v(xdut.gate)
.save @m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[vds]
.save @m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xmload.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xmload.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmpass.msky130_fd_pr__pfet_01v8[vds]
.save @m.xdut.xmpass.msky130_fd_pr__pfet_01v8[vdsat]

.control
set num_threads=1
let nominal_light = 0
let nominal_heavy = 0

foreach supply 1.8 1.62 1.98
  alterparam supply = $supply
  reset

  * ------------------------------------------------------------ enable and load steps
  tran 5n 40u 0 20n
  echo "supply_v = $supply"

  meas tran rail_light avg v(vrail) from=19u to=20u
  meas tran rail_heavy avg v(vrail) from=27u to=28u
  let rail_light_v = rail_light
  let rail_heavy_v = rail_heavy
  let load_step_mv = 1e3*(rail_heavy - rail_light)
  print rail_light_v rail_heavy_v load_step_mv
  if $supply = 1.8
    let nominal_light = rail_light
    let nominal_heavy = rail_heavy
  else
    let line_light_mv = 1e3*(rail_light - nominal_light)
    let line_heavy_mv = 1e3*(rail_heavy - nominal_heavy)
    print line_light_mv line_heavy_mv
  end

  * start-up from RUN
  meas tran run_peak max v(vrail) from=8u to=20u
  meas tran rise_low when v(vrail)=rail_light*0.99 cross=last from=8u to=20u
  let run_overshoot_mv = 1e3*(run_peak - rail_light)
  let settle_us = (rise_low - 8u)*1e6
  print settle_us run_overshoot_mv

  * power-down: supply current before enable, rail 1 us after disable
  meas tran supply_pd avg i(vsupply) from=6.5u to=7.9u
  meas tran rail_off find v(vrail) at=36u
  let rail_off_mv = 1e3*rail_off
  let idd_pd_na = -1e9*supply_pd
  print rail_off_mv idd_pd_na

  * drain margins at the corner's own supply and the heavy load
  if abs($supply - v(corner)[0]) < 1e-3
    meas tran tail_vds   avg @m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[vds] from=27u to=28u
    meas tran tail_vdsat avg @m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=27u to=28u
    meas tran load_vds   avg @m.xdut.xmload.msky130_fd_pr__nfet_01v8[vds] from=27u to=28u
    meas tran load_vdsat avg @m.xdut.xmload.msky130_fd_pr__nfet_01v8[vdsat] from=27u to=28u
    meas tran pass_vds   avg @m.xdut.xmpass.msky130_fd_pr__pfet_01v8[vds] from=27u to=28u
    meas tran pass_vdsat avg @m.xdut.xmpass.msky130_fd_pr__pfet_01v8[vdsat] from=27u to=28u
    meas tran gate_heavy avg v(xdut.gate) from=27u to=28u
    meas tran gate_light avg v(xdut.gate) from=19u to=20u
    let tail_margin_mv = 1e3*(abs(tail_vds) - abs(tail_vdsat))
    let mirror_margin_mv = 1e3*(abs(load_vds) - abs(load_vdsat))
    let pass_margin_mv = 1e3*(abs(pass_vds) - abs(pass_vdsat))
    let gate_light_v = gate_light
    let gate_heavy_v = gate_heavy
    print tail_margin_mv mirror_margin_mv pass_margin_mv gate_light_v gate_heavy_v
  end
  destroy all

  * ------------------------------------------------------------ supply ramp with RUN high
  let release_s = 10u*1.25/$supply
  let release_end = release_s + 10n
  alter @vsupply[pwl] = [ 0 0 10u $supply ]
  alter @vrundrv[pwl] = [ 0 0 $&release_s 0 $&release_end 1.25 10u $supply ]
  alter @vrunbdr[pwl] = [ 0 0 $&release_s 1.25 $&release_end 0 ]
  alter @ibias[pwl]   = [ 0 0 1u 200n ]
  alter @iload[pwl]   = [ 0 0 ]
  tran 5n 30u 0 20n
  meas tran ramp_peak max v(vrail) from=0 to=30u
  meas tran ramp_final avg v(vrail) from=29u to=30u
  let ramp_peak_v = ramp_peak
  let ramp_overshoot_mv = 1e3*(ramp_peak - ramp_final)
  print ramp_peak_v ramp_overshoot_mv
  destroy all
end
.endc
.end
