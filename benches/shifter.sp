shifter duty cycle, power-on reset and current
* ----------------------------------------------------------------------------
* shifter.sp: level shifter duty cycle, POR release and current
* ----------------------------------------------------------------------------

.param ramp = 10u

* ---------------------------------------------------------------- supply and drive
* The rail-domain clock has its own 1.2 V source and a 5 kOhm source resistance.
* RUN rises 10 us after the ramp ends, so the POR current is read with RUN low first.
* The supply then falls to 0 V over 10 us, rests 20 us and ramps again to show re-arm.
vsupply vdd    0      pwl(0 0 {ramp} {vdd} {ramp + 45u} {vdd} {ramp + 55u} 0 {ramp + 75u} 0 {2*ramp + 75u} {vdd})
vrun    run_a  0      pwl(0 0 {ramp + 10u} 0 {ramp + 10.02u} {vdd} {ramp + 45u} {vdd} {ramp + 55u} 0)
rrun    run_a  run    1k
vclock  out_a  0      pulse(0 1.2 {ramp + 12u} 20n 20n 480n 1u)
vclockb outb_a 0      pulse(0 1.2 {ramp + 12.5u} 20n 20n 480n 1u)
rclock  out_a  out    5k
rclockb outb_a outb   5k

* ---------------------------------------------------------------- device under test
xshift  vdd 0 out outb run clkr porb shifter
cclkr   clkr 0 10f
cporb   porb 0 30f

.save v(vdd) v(porb) v(clkr) i(vsupply)

.control
set num_threads=1

* ---------------------------------------------------------------- 10 us ramp
* uic starts every node at 0 V, which is what a ramp from zero means.
tran 5n 100u uic
let porb_margin = v(porb) - 0.5*v(vdd)
meas tran release_fast find v(vdd) when porb_margin=0 rise=1
meas tran release_again find v(vdd) when porb_margin=0 rise=1 td=80u
meas tran idle avg i(vsupply) from=15u to=19u
meas tran clock_rise1 when v(clkr)=0.9 rise=1 td=30u
meas tran clock_rise6 when v(clkr)=0.9 rise=6 td=30u
meas tran clock_fall1 when v(clkr)=0.9 fall=1 td=30u
meas tran clock_fall6 when v(clkr)=0.9 fall=6 td=30u
meas tran running avg i(vsupply) from=clock_rise1 to=clock_rise6
let period   = (clock_rise6 - clock_rise1)/5
let high     = ((clock_fall1 - clock_rise1) + (clock_fall6 - clock_rise6))/2
let duty     = 100*(high - period*floor(high/period))/period
let idle_na  = -1e9*idle
let run_ua   = -1e6*running
echo "por_release_v = $&release_fast"
echo "por_rearm_v = $&release_again"
echo "por_idd_na = $&idle_na"
echo "duty_pct = $&duty"
echo "run_current_ua = $&run_ua"
destroy all

* ---------------------------------------------------------------- 1 ms ramp
alterparam ramp = 1m
reset
tran 100n 1.01m uic
let porb_margin = v(porb) - 0.5*v(vdd)
meas tran release_slow find v(vdd) when porb_margin=0 rise=1
echo "por_release_v = $&release_slow"
.endc
.end
