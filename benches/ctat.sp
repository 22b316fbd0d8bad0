ctat study bench
* ----------------------------------------------------------------------------
* ctat.sp: PTAT and CTAT currents over temperature
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
.param vtap_open = 0.25
.param rtap_high = '(0.5 - vtap_open) / 0.5u'
.param rtap_low  = 'vtap_open / 0.5u'

vdd     vdd   0  pwl(0 0 10u {vdd})
vdrv    vdrv  0  {vdd}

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
xptat  vdd 0 run runb trim4 trim3 trim2 trim1 trim0 iptat ireg irep ptat
xctat  vdd 0 run vtap irep ictat ctat

* Thevenin equivalent of the rail divider, its feedback tap held at 0.5 V
vfb     fb    0     0.5
rtaph   fb    vtap  {rtap_high}
rtapl   vtap  0     {rtap_low}

* ---------------------------------------------------------------- loads
* pmos diodes in place of the summing diode and the regulator's OTA
vmp     vdd   iptat_s  0
xlp     iptat iptat iptat_s iptat_s sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vmc     vdd   ictat_s  0
xlc     ictat ictat ictat_s ictat_s sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xlr     ireg  ireg  vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.options method=gear

.control
set num_threads=1
save i(vmp) i(vmc) v(vdrv)

* ---------------------------------------------------------------- corner temperature, TRIM 16
tran 20n 30u
meas tran ip_corner find i(vmp) at=29u
meas tran ic_corner find i(vmc) at=29u
meas tran vdd_level find v(vdrv) at=29u
set level = "$&vdd_level"
let iptat_ua = ip_corner * 1e6
let ictat_ua = ic_corner * 1e6
echo "iptat_ua = $&iptat_ua"
echo "ictat_ua = $&ictat_ua"

* ---------------------------------------------------------------- -40 C
option temp = -40

* TRIM 0
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
tran 20n 30u
let ip_a = -1
meas tran ip_a find i(vmp) at=29u
let ip_a = ip_a * 1e6
set ip0_m40 = "$&ip_a"

* TRIM 16
alter vtrim4 dc = $level
tran 20n 30u
let ip_b = -1
let ic_b = -1
meas tran ip_b find i(vmp) at=29u
meas tran ic_b find i(vmc) at=29u
let ip_b = ip_b * 1e6
let ic_b = ic_b * 1e6
set ip16_m40 = "$&ip_b"
set ic_m40 = "$&ic_b"

* TRIM 31
alter vtrim3 dc = $level
alter vtrim2 dc = $level
alter vtrim1 dc = $level
alter vtrim0 dc = $level
tran 20n 30u
let ip_c = -1
meas tran ip_c find i(vmp) at=29u
let ip_c = ip_c * 1e6
set ip31_m40 = "$&ip_c"

* ---------------------------------------------------------------- 27 C
option temp = 27

* TRIM 0
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
tran 20n 30u
let ip_a = -1
meas tran ip_a find i(vmp) at=29u
let ip_a = ip_a * 1e6
set ip0_27 = "$&ip_a"

* TRIM 16
alter vtrim4 dc = $level
tran 20n 30u
let ip_b = -1
let ic_b = -1
meas tran ip_b find i(vmp) at=29u
meas tran ic_b find i(vmc) at=29u
let ip_b = ip_b * 1e6
let ic_b = ic_b * 1e6
set ip16_27 = "$&ip_b"
set ic_27 = "$&ic_b"

* TRIM 31
alter vtrim3 dc = $level
alter vtrim2 dc = $level
alter vtrim1 dc = $level
alter vtrim0 dc = $level
tran 20n 30u
let ip_c = -1
meas tran ip_c find i(vmp) at=29u
let ip_c = ip_c * 1e6
set ip31_27 = "$&ip_c"

* ---------------------------------------------------------------- 85 C
option temp = 85

* TRIM 0
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
tran 20n 30u
let ip_a = -1
meas tran ip_a find i(vmp) at=29u
let ip_a = ip_a * 1e6
set ip0_85 = "$&ip_a"

* TRIM 16
alter vtrim4 dc = $level
tran 20n 30u
let ip_b = -1
let ic_b = -1
meas tran ip_b find i(vmp) at=29u
meas tran ic_b find i(vmc) at=29u
let ip_b = ip_b * 1e6
let ic_b = ic_b * 1e6
set ip16_85 = "$&ip_b"
set ic_85 = "$&ic_b"

* TRIM 31
alter vtrim3 dc = $level
alter vtrim2 dc = $level
alter vtrim1 dc = $level
alter vtrim0 dc = $level
tran 20n 30u
let ip_c = -1
meas tran ip_c find i(vmp) at=29u
let ip_c = ip_c * 1e6
set ip31_85 = "$&ip_c"

* ---------------------------------------------------------------- figures
* slope over -40 to 85 C against the 27 C value, bow at 27 C against the chord
let chord = 67 / 125

let cold = $ic_m40
let room = $ic_27
let hot = $ic_85
let line = cold + (hot - cold) * chord
let ictat_ppm = (hot - cold) / 125 / room * 1e6
let ictat_bow_pct = (room - line) / line * 100
echo "ictat_ua_m40 = $&cold"
echo "ictat_ua_27 = $&room"
echo "ictat_ua_85 = $&hot"
echo "ictat_ppm = $&ictat_ppm"
echo "ictat_bow_pct = $&ictat_bow_pct"

let cold = $ip0_m40
let room = $ip0_27
let hot = $ip0_85
let line = cold + (hot - cold) * chord
let iptat0_ppm = (hot - cold) / 125 / room * 1e6
let iptat0_bow_pct = (room - line) / line * 100
echo "iptat0_ua_m40 = $&cold"
echo "iptat0_ua_27 = $&room"
echo "iptat0_ua_85 = $&hot"
echo "iptat0_ppm = $&iptat0_ppm"
echo "iptat0_bow_pct = $&iptat0_bow_pct"

let cold = $ip16_m40
let room = $ip16_27
let hot = $ip16_85
let line = cold + (hot - cold) * chord
let iptat16_ppm = (hot - cold) / 125 / room * 1e6
let iptat16_bow_pct = (room - line) / line * 100
echo "iptat16_ua_m40 = $&cold"
echo "iptat16_ua_27 = $&room"
echo "iptat16_ua_85 = $&hot"
echo "iptat16_ppm = $&iptat16_ppm"
echo "iptat16_bow_pct = $&iptat16_bow_pct"

let cold = $ip31_m40
let room = $ip31_27
let hot = $ip31_85
let line = cold + (hot - cold) * chord
let iptat31_ppm = (hot - cold) / 125 / room * 1e6
let iptat31_bow_pct = (room - line) / line * 100
echo "iptat31_ua_m40 = $&cold"
echo "iptat31_ua_27 = $&room"
echo "iptat31_ua_85 = $&hot"
echo "iptat31_ppm = $&iptat31_ppm"
echo "iptat31_bow_pct = $&iptat31_bow_pct"
.endc
.end
