ctat study bench
* ----------------------------------------------------------------------------
* ctat.sp: PTAT, CTAT and summed currents over temperature and TRIM
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdd     vdd      0  pwl(0 0 10u {vdd})
vdrv    vdrv     0  {vdd}
vref_source vref_source 0 {vref}
rref    vref_source vref 5k

* ---------------------------------------------------------------- drivers
vrun_in   run_in   0  pwl(0 0 14u 0 14.1u {vdd})
vrunb_in  runb_in  0  pwl(0 {vdd} 14u {vdd} 14.1u 0)
vtrim4    trim4_in 0  {vdd}
vtrim3    trim3_in 0  0
vtrim2    trim2_in 0  0
vtrim1    trim1_in 0  0
vtrim0    trim0_in 0  0

xbrun   run_in   0 0 vdrv vdrv run   sky130_fd_sc_hd__buf_2
xbrunb  runb_in  0 0 vdrv vdrv runb  sky130_fd_sc_hd__buf_2
xbt4    trim4_in 0 0 vdrv vdrv trim4 sky130_fd_sc_hd__buf_2
xbt3    trim3_in 0 0 vdrv vdrv trim3 sky130_fd_sc_hd__buf_2
xbt2    trim2_in 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__buf_2
xbt1    trim1_in 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_2
xbt0    trim0_in 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- blocks
* ptat on its own supply branch so that its internal current can be read
vptat   vdd   vdd_ptat 0
xptat   vdd_ptat 0 run runb trim4 trim3 trim2 trim1 trim0 iptat ireg ptat
xreg    vdd 0 vref run runb ireg vrail regulator
vstring vrail vrail_ctat 0
xctat   vrail_ctat 0 run ictat ctat

* ---------------------------------------------------------------- loads
* pmos diodes in place of the summing diode, the ring on the rail
vmp     vdd   iptat_s  0
xlp     iptat iptat iptat_s iptat_s sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vmc     vdd   ictat_s  0
xlc     ictat ictat ictat_s ictat_s sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
rring   vrail 0 700k

.options method=gear

.control
set num_threads=1
save i(vmp) i(vmc) i(vptat) i(vstring) v(vdrv) v(vrail)

* ---------------------------------------------------------------- sweep
* Each point is a fresh transient from a supply ramp. Codes 1, 15 and 30
* give the TRIM steps at both ends and at the carry into the top bit.
tran 20n 30u
let vdd_level = -1
meas tran vdd_level find v(vdrv) at=29u
set level = "$&vdd_level"
set failed = 0
set codes = ( 0 1 15 16 30 31 )

foreach celsius -40 27 85
  option temp = $celsius
  set tag = r27
  if $celsius < 0
    set tag = m40
  end
  if $celsius > 50
    set tag = h85
  end
  foreach code $codes
    let bits = $code
    let bit4 = floor(bits / 16)
    let bits = bits - 16 * bit4
    let bit3 = floor(bits / 8)
    let bits = bits - 8 * bit3
    let bit2 = floor(bits / 4)
    let bits = bits - 4 * bit2
    let bit1 = floor(bits / 2)
    let bit0 = bits - 2 * bit1
    let lv4 = bit4 * $level
    let lv3 = bit3 * $level
    let lv2 = bit2 * $level
    let lv1 = bit1 * $level
    let lv0 = bit0 * $level
    alter vtrim4 dc = $&lv4
    alter vtrim3 dc = $&lv3
    alter vtrim2 dc = $&lv2
    alter vtrim1 dc = $&lv1
    alter vtrim0 dc = $&lv0
    tran 20n 30u
    let ip = -1
    let ic = -1
    let iq = -1
    let is = -1
    let vr = -1
    meas tran ip find i(vmp) at=29u
    meas tran ic find i(vmc) at=29u
    meas tran iq find i(vptat) at=29u
    meas tran is find i(vstring) at=29u
    meas tran vr find v(vrail) at=29u
    if ip <= 0
      set failed = 1
    end
    if ic <= 0
      set failed = 1
    end
    if vr <= 0
      set failed = 1
    end
    if iq <= 0
      set failed = 1
    end
    if is <= 0
      set failed = 1
    end
    let ip = ip * 1e6
    let ic = ic * 1e6
    let iq = iq * 1e6
    let is = is * 1e6
    set ip_{$tag}_{$code} = "$&ip"
    set ic_{$tag}_{$code} = "$&ic"
    set iq_{$tag}_{$code} = "$&iq"
    set is_{$tag}_{$code} = "$&is"
    set vr_{$tag}_{$code} = "$&vr"
  end
end

* ---------------------------------------------------------------- figures
* End-to-end slope over -40 to 85 C against the 27 C value, and the bow at
* 27 C against the chord between the ends.
if $failed = 1
  echo "ctat bench: a measure failed, no figures"
  quit 1
end

let chord = 67 / 125

* CTAT current at TRIM 16, and its spread over the codes at 27 C
let cold = $ic_m40_16
let room = $ic_r27_16
let hot = $ic_h85_16
let line = cold + (hot - cold) * chord
let slope = (hot - cold) / room * 100
let bow = (room - line) / line * 100
echo "ictat_ua_m40 = $&cold"
echo "ictat_ua_27 = $&room"
echo "ictat_ua_85 = $&hot"
echo "ictat_slope_pct = $&slope"
echo "ictat_bow_pct = $&bow"
let low = $ic_r27_16
let high = $ic_r27_16
let low = min(low, $ic_r27_0)
let high = max(high, $ic_r27_0)
let low = min(low, $ic_r27_1)
let high = max(high, $ic_r27_1)
let low = min(low, $ic_r27_15)
let high = max(high, $ic_r27_15)
let low = min(low, $ic_r27_30)
let high = max(high, $ic_r27_30)
let low = min(low, $ic_r27_31)
let high = max(high, $ic_r27_31)
echo "ictat_ua_27_t0 = $ic_r27_0"
echo "ictat_ua_27_t31 = $ic_r27_31"
let spread = (high - low) / $ic_r27_16 * 100
echo "ictat_trim_spread_pct = $&spread"

* PTAT current at the ends and the middle of TRIM
let cold = $ip_m40_0
let room = $ip_r27_0
let hot = $ip_h85_0
let line = cold + (hot - cold) * chord
let slope = (hot - cold) / room * 100
let bow = (room - line) / line * 100
echo "iptat_ua_27_t0 = $&room"
echo "iptat_slope_pct_t0 = $&slope"
echo "iptat_bow_pct_t0 = $&bow"
let cold = $ip_m40_16
let room = $ip_r27_16
let hot = $ip_h85_16
let line = cold + (hot - cold) * chord
let slope = (hot - cold) / room * 100
let bow = (room - line) / line * 100
echo "iptat_ua_27_t16 = $&room"
echo "iptat_slope_pct_t16 = $&slope"
echo "iptat_bow_pct_t16 = $&bow"
let cold = $ip_m40_31
let room = $ip_r27_31
let hot = $ip_h85_31
let line = cold + (hot - cold) * chord
let slope = (hot - cold) / room * 100
let bow = (room - line) / line * 100
echo "iptat_ua_27_t31 = $&room"
echo "iptat_slope_pct_t31 = $&slope"
echo "iptat_bow_pct_t31 = $&bow"

* sum, its PTAT share and the TRIM reach
let cold = $ip_m40_0 + $ic_m40_0
let room = $ip_r27_0 + $ic_r27_0
let hot = $ip_h85_0 + $ic_h85_0
let line = cold + (hot - cold) * chord
let slope = (hot - cold) / room * 100
let bow = (room - line) / line * 100
let share = $ip_r27_0 / room
let slope_0 = slope
echo "isum_ua_27_t0 = $&room"
echo "isum_slope_pct_t0 = $&slope"
echo "isum_bow_pct_t0 = $&bow"
echo "ptat_share_t0 = $&share"
let cold = $ip_m40_1 + $ic_m40_1
let room = $ip_r27_1 + $ic_r27_1
let hot = $ip_h85_1 + $ic_h85_1
let line = cold + (hot - cold) * chord
let slope = (hot - cold) / room * 100
let bow = (room - line) / line * 100
let share = $ip_r27_1 / room
let slope_1 = slope
echo "isum_ua_27_t1 = $&room"
echo "isum_slope_pct_t1 = $&slope"
echo "isum_bow_pct_t1 = $&bow"
echo "ptat_share_t1 = $&share"
let cold = $ip_m40_15 + $ic_m40_15
let room = $ip_r27_15 + $ic_r27_15
let hot = $ip_h85_15 + $ic_h85_15
let line = cold + (hot - cold) * chord
let slope = (hot - cold) / room * 100
let bow = (room - line) / line * 100
let share = $ip_r27_15 / room
let slope_15 = slope
echo "isum_ua_27_t15 = $&room"
echo "isum_slope_pct_t15 = $&slope"
echo "isum_bow_pct_t15 = $&bow"
echo "ptat_share_t15 = $&share"
let cold = $ip_m40_16 + $ic_m40_16
let room = $ip_r27_16 + $ic_r27_16
let hot = $ip_h85_16 + $ic_h85_16
let line = cold + (hot - cold) * chord
let slope = (hot - cold) / room * 100
let bow = (room - line) / line * 100
let share = $ip_r27_16 / room
let slope_16 = slope
echo "isum_ua_27_t16 = $&room"
echo "isum_slope_pct_t16 = $&slope"
echo "isum_bow_pct_t16 = $&bow"
echo "ptat_share_t16 = $&share"
let cold = $ip_m40_30 + $ic_m40_30
let room = $ip_r27_30 + $ic_r27_30
let hot = $ip_h85_30 + $ic_h85_30
let line = cold + (hot - cold) * chord
let slope = (hot - cold) / room * 100
let bow = (room - line) / line * 100
let share = $ip_r27_30 / room
let slope_30 = slope
echo "isum_ua_27_t30 = $&room"
echo "isum_slope_pct_t30 = $&slope"
echo "isum_bow_pct_t30 = $&bow"
echo "ptat_share_t30 = $&share"
let cold = $ip_m40_31 + $ic_m40_31
let room = $ip_r27_31 + $ic_r27_31
let hot = $ip_h85_31 + $ic_h85_31
let line = cold + (hot - cold) * chord
let slope = (hot - cold) / room * 100
let bow = (room - line) / line * 100
let share = $ip_r27_31 / room
let slope_31 = slope
echo "isum_ua_27_t31 = $&room"
echo "isum_slope_pct_t31 = $&slope"
echo "isum_bow_pct_t31 = $&bow"
echo "ptat_share_t31 = $&share"
let step = slope_0 - slope_1
echo "trim_step_pts_0_1 = $&step"
let step = slope_15 - slope_16
echo "trim_step_pts_15_16 = $&step"
let step = slope_30 - slope_31
echo "trim_step_pts_30_31 = $&step"
let reach = slope_0 - slope_31
echo "trim_reach_pts = $&reach"

* supply currents of the blocks at 27 C and TRIM 16
echo "ptat_vdd_ua = $iq_r27_16"
echo "ctat_rail_ua = $is_r27_16"
echo "vrail_v = $vr_r27_16"
.endc
.end
