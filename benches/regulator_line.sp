regulator line regulation and drain margins
* ----------------------------------------------------------------------------
* regulator_line.sp: rail against supply, drain margins, power-down
* ----------------------------------------------------------------------------

* Each supply runs one transient: ramp with RUN low, enable at 8 us, a
* 0.2 uA step into VTAP at 20 us, disable at 35 us. The load is the
* heaviest ring current, 3 uA at 1.2 V.

.param supply = {vdd}
.param load   = 400k

* ---------------------------------------------------------------- supplies and drive
vsupply vdd     0      pwl(0 0 5u {supply})
vcorner corner  0      {vdd}
vrundrv rundrv  0      pwl(0 0 8u 0 8.01u {supply} 35u {supply} 35.01u 0)
vrunbdr runbdrv 0      pwl(0 0 5u {supply} 8u {supply} 8.01u 0 35u 0 35.01u {supply})
rrun    rundrv  run    1k
rrunb   runbdrv runb   1k
vsource refsrc  0      {vref}
rsource refsrc  vref   5k

* bias sink and the CTAT return follow RUN
ibias   ireg    0      pwl(0 0 8u 0 8.01u 200n 35u 200n 35.01u 0)
ictat   0       vtap   pwl(0 0 20u 0 20.1u 200n 35u 200n 35.01u 0)
rload   vrail   0      {load}

* ---------------------------------------------------------------- device under test
xdut vdd 0 vref run runb ireg vrail vtap regulator

.save v(vrail) v(vtap) v(corner) i(vsupply) v(xdut.tail) v(xdut.gate)
.save @m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[vds]
.save @m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xmload.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xmload.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmpass.msky130_fd_pr__pfet_01v8[vds]
.save @m.xdut.xmpass.msky130_fd_pr__pfet_01v8[vdsat]

.control
set num_threads=1
let rail_nominal = 0

foreach supply 1.8 1.62 1.98
  alterparam supply = $supply
  reset
  tran 5n 40u 0 20n

  * settled rail and its error against 1.8 V
  meas tran rail_v avg v(vrail) from=19u to=20u
  echo "supply_v = $supply"
  let vrail_v = rail_v
  print vrail_v
  if $supply = 1.8
    let rail_nominal = rail_v
  else
    let rail_error_mv = 1e3*(rail_v - rail_nominal)
    print rail_error_mv
  end

  * start-up from RUN
  meas tran rail_peak max v(vrail) from=8u to=20u
  let overshoot_mv = 1e3*(rail_peak - rail_v)
  meas tran rise_low when v(vrail)=rail_v*0.99 cross=last from=8u to=20u
  let settle_us = (rise_low - 8u)*1e6
  if overshoot_mv > 10*rail_v
    meas tran fall_high when v(vrail)=rail_v*1.01 cross=last from=8u to=20u
    if fall_high > rise_low
      let settle_us = (fall_high - 8u)*1e6
    end
  end
  print settle_us overshoot_mv

  * CTAT return into VTAP
  meas tran tap_v avg v(vtap) from=19u to=20u
  meas tran tap_loaded avg v(vtap) from=34u to=35u
  meas tran rail_loaded avg v(vrail) from=34u to=35u
  let vtap_v = tap_v
  let vtap_shift_mv = 1e3*(tap_loaded - tap_v)
  let rail_shift_vtap_mv = 1e3*(rail_loaded - rail_v)
  print vtap_v vtap_shift_mv rail_shift_vtap_mv

  * power-down: supply current before enable, rail 1 us after disable
  meas tran supply_pd avg i(vsupply) from=6.5u to=7.9u
  meas tran rail_off find v(vrail) at=36u
  let rail_off_mv = 1e3*rail_off
  let idd_pd_na = -1e9*supply_pd
  print rail_off_mv idd_pd_na

  * drain margins at the corner's own supply
  if abs($supply - v(corner)[0]) < 1e-3
    meas tran tail_vds   avg @m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[vds] from=19u to=20u
    meas tran tail_vdsat avg @m.xdut.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=19u to=20u
    meas tran load_vds   avg @m.xdut.xmload.msky130_fd_pr__nfet_01v8[vds] from=19u to=20u
    meas tran load_vdsat avg @m.xdut.xmload.msky130_fd_pr__nfet_01v8[vdsat] from=19u to=20u
    meas tran pass_vds   avg @m.xdut.xmpass.msky130_fd_pr__pfet_01v8[vds] from=19u to=20u
    meas tran pass_vdsat avg @m.xdut.xmpass.msky130_fd_pr__pfet_01v8[vdsat] from=19u to=20u
    let tail_margin_mv = 1e3*(abs(tail_vds) - abs(tail_vdsat))
    let mirror_margin_mv = 1e3*(abs(load_vds) - abs(load_vdsat))
    let pass_margin_mv = 1e3*(abs(pass_vds) - abs(pass_vdsat))
    print tail_margin_mv mirror_margin_mv pass_margin_mv
  end
end
.endc
.end
