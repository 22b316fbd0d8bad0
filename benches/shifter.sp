shifter clock edges, power-on reset and current
* ----------------------------------------------------------------------------
* shifter.sp: CLKR edges at the gate's clock pins, POR release and re-arm
* ----------------------------------------------------------------------------

.param ramp = 10u
.param dip  = {ramp + 45u}

* ---------------------------------------------------------------- supply and drive
* The rail-domain clock has its own 1.2 V source and a 5 kOhm source resistance.
* RUN rises 10 us after the ramp ends, so the POR current is read with RUN low
* first. RUN falls at 40 us past the ramp, and at 45 us the supply dips to 0.8 V
* for 10 us and climbs back over 10 us.
vsupply vdd    0      pwl(0 0 {ramp} {vdd} {dip} {vdd} {dip + 1u} 0.8 {dip + 11u} 0.8 {dip + 21u} {vdd})
vrun    run_a  0      pwl(0 0 {ramp + 10u} 0 {ramp + 10.02u} {vdd} {ramp + 40u} {vdd} {ramp + 40.02u} 0)
rrun    run_a  run    1k
vclock  out_a  0      pulse(0 1.2 {ramp + 12u} 20n 20n 480n 1u)
vclockb outb_a 0      pulse(0 1.2 {ramp + 12.5u} 20n 20n 480n 1u)
rclock  out_a  out    5k
rclockb outb_a outb   5k

* ---------------------------------------------------------------- reference
* VREF is the chip's reference, present before the supply ramps and held
* through the dip.
vref_source vref_source 0 {vref}
rref        vref_source vref 5k

* ---------------------------------------------------------------- device under test
xshift  vdd 0 vref out outb run clkr porb shifter

* ---------------------------------------------------------------- loads
* CLKR drives the clock pins of the gate's eight registers and one input of
* its output AND. The registers sit on a supply of their own, so that
* i(vsupply) is the shifter's current alone.
vcorner corner 0      {vdd}
vload   vload  0      pwl(0 0 {ramp} {vdd})
xclk0   clkr 0     vload 0 0 vload vload q0 sky130_fd_sc_hd__dfrtp_1
xclk1   clkr 0     vload 0 0 vload vload q1 sky130_fd_sc_hd__dfrtp_1
xclk2   clkr 0     vload 0 0 vload vload q2 sky130_fd_sc_hd__dfrtp_1
xclk3   clkr 0     vload 0 0 vload vload q3 sky130_fd_sc_hd__dfrtp_1
xclk4   clkr 0     vload 0 0 vload vload q4 sky130_fd_sc_hd__dfrtn_1
xclk5   clkr 0     vload 0 0 vload vload q5 sky130_fd_sc_hd__dfrtn_1
xclk6   clkr 0     vload 0 0 vload vload q6 sky130_fd_sc_hd__dfrtn_1
xclk7   clkr 0     vload 0 0 vload vload q7 sky130_fd_sc_hd__dfrtn_1
xclkand 0    clkr  0 0 vload vload clk_q sky130_fd_sc_hd__and2_1
cclkr   clkr 0 5f
cporb   porb 0 30f

.save v(vdd) v(porb) v(clkr) v(corner) i(vsupply)

.control
set num_threads=1

* ---------------------------------------------------------------- 10 us ramp, clock and dip
* The operating point at t=0 has the supply at zero and VREF present.
tran 2n 100u
let porb_margin = v(porb) - 0.5*v(vdd)
meas tran release_fast find v(vdd) when porb_margin=0 rise=1
meas tran idle avg i(vsupply) from=15u to=19u
echo "por_release_v = $&release_fast"
let idle_na = -1e9*idle
echo "por_idd_na = $&idle_na"

* running current, duty cycle and edges over ten periods
meas tran clock_rise1 when v(clkr)=0.9 rise=1 td=30u
meas tran clock_rise11 when v(clkr)=0.9 rise=11 td=30u
meas tran clock_fall1 when v(clkr)=0.9 fall=1 td=30u
meas tran running avg i(vsupply) from=clock_rise1 to=clock_rise11
let period = (clock_rise11 - clock_rise1)/10
let duty   = 100*(clock_fall1 - clock_rise1)/period
echo "duty_pct = $&duty"
let run_ua = -1e6*running
echo "run_current_ua = $&run_ua"
let low  = 0.1*v(corner)[0]
let high = 0.9*v(corner)[0]
meas tran rise_start when v(clkr)=$&low rise=2 td=30u
meas tran rise_end when v(clkr)=$&high rise=2 td=30u
meas tran fall_start when v(clkr)=$&high fall=2 td=30u
meas tran fall_end when v(clkr)=$&low fall=2 td=30u
let clkr_rise_ns = 1e9*(rise_end - rise_start)
let clkr_fall_ns = 1e9*(fall_end - fall_start)
echo "clkr_rise_ns = $&clkr_rise_ns"
echo "clkr_fall_ns = $&clkr_fall_ns"

* Extra transitions: mid-supply crossings of CLKR over the ten periods,
* less the two that each period must have.
let above   = v(clkr) gt 0.5*v(vdd)
let points  = length(above)
let early   = above[0,points-2]
let late    = above[1,points-1]
let window  = (time[1,points-1] ge clock_rise1 - 100n) * (time[1,points-1] lt clock_rise11 - 100n)
let flips   = abs(late - early)*window
let crossings = mean(flips)*length(flips)
let extra = crossings/10 - 2
echo "extra_transitions = $&extra"

* re-arm: PORB must fall while the supply rests at 0.8 V and release again
meas tran porb_dip max v(porb) from=58u to=66u
meas tran release_dip find v(vdd) when porb_margin=0 rise=1 td=66u
let rearm = porb_dip lt 0.16
echo "por_rearm = $&rearm"
echo "por_dip_release_v = $&release_dip"
destroy all


* ---------------------------------------------------------------- 1 ms ramp
alterparam ramp = 1m
reset
tran 100n 1.01m
let porb_margin = v(porb) - 0.5*v(vdd)
meas tran release_slow find v(vdd) when porb_margin=0 rise=1
echo "por_release_v = $&release_slow"
destroy all

* ---------------------------------------------------------------- release and re-arm at the ends of temperature
alterparam ramp = 10u
reset
foreach temp_c -40 85
  option temp = $temp_c
  tran 2n 80u
  let porb_margin = v(porb) - 0.5*v(vdd)
  meas tran release_temp find v(vdd) when porb_margin=0 rise=1
  meas tran porb_dip max v(porb) from=58u to=66u
  meas tran release_dip find v(vdd) when porb_margin=0 rise=1 td=66u
  let rearm = porb_dip lt 0.16
  echo "temp_c = $temp_c"
  echo "por_release_v = $&release_temp"
  echo "por_rearm = $&rearm"
  echo "por_dip_release_v = $&release_dip"
  destroy all
end
.endc
.end
