powerdown bench: macro supply current after a run and a disable
* ----------------------------------------------------------------------------
* powerdown.sp: power-down supply current of the macro
* ----------------------------------------------------------------------------
* Supply ramp, 12 us of running, disable, then the mean VDD current over the
* last 10 us. The drivers and the clock load sit on vdrv, so i(vdd) is the
* macro's current alone. Run once with every code low and once with every
* code high.

.include spice/digwake.spice
.include build/gate/wake_gate.spice
.include benches/fixture.spice

.param trim=0 freq=0 tramp=5u settled=0
ven en_drive 0 pwl(0 0 7u 0 7.001u {vdd} 19u {vdd} 19.001u 0)

.control
set num_threads=1
save i(vdd) v(clk)

* codes low
tran 5n 45u 0 50n
meas tran idd_low avg i(vdd) from=35u to=45u
let idd_na_low = -idd_low*1e9
echo "idd_na = $&idd_na_low"

* codes high
alterparam trim=31
alterparam freq=63
reset
tran 5n 45u 0 50n
meas tran idd_high avg i(vdd) from=35u to=45u
let idd_na_high = -idd_high*1e9
echo "idd_na = $&idd_na_high"
.endc
.end
