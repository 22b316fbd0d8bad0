regulator loop gain
* ----------------------------------------------------------------------------
* regulator_loop.sp: regulator loop gain at no load and 3 uA
* ----------------------------------------------------------------------------

* The feedback tap is inside the cell, so the loop is not cut. The return ratio
* comes from the closed loop instead: with the reference driven, FB/VREF is
* T/(1+T), which holds for an OTA that answers only the difference of its inputs.
* The OTA's own gain is the pass gate over the input difference at 0.1 Hz.

* ---------------------------------------------------------------- supplies and drive
vsupply vdd    0     {vdd}
vrun    run    0     {vdd}
vrunb   runb   0     0
vsource refsrc 0     dc {vref} ac 1
rsource refsrc vref  5k
ibias   ireg   0     200n
iload   vrail  0     0

* ---------------------------------------------------------------- device under test
xdut vdd 0 vref run runb ireg vrail regulator

.save v(vref) v(xdut.fb) v(xdut.gate)

.control
set num_threads=1

foreach load 0 3
  let load_a = $load * 1e-6
  alter iload dc = load_a
  ac dec 40 0.1 100meg

  let ratio   = v(xdut.fb)/v(vref)
  let loop    = ratio/(1 - ratio)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  let ota     = db(v(xdut.gate)/(v(vref) - v(xdut.fb)))

  let unity = -1
  meas ac unity when loop_db=0 fall=1
  if unity > 0
    meas ac phase find loop_ph at=unity
    let phase_margin_deg = 180 + phase
    let unity_gain_khz   = unity/1e3
    let dc_gain_db       = loop_db[0]
    let ota_gain_db      = ota[0]
    echo "load_ua = $load"
    print phase_margin_deg dc_gain_db ota_gain_db unity_gain_khz
  else
    echo "no unity-gain crossing at load $load"
  end
  destroy all
end
.endc
.end
