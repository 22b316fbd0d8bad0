# Digwake

Digwake is a temperature-compensated 1 MHz clock macro for low-power
microcontrollers on SKY130. A PTAT current from a weak-inversion pair and a
CTAT current from an nfet held a fixed overdrive above a replica in a
res_high_po string of its own are summed at the DAC's diode. A 6-bit
binary-weighted DAC scales the sum into the bias current of a five-stage
current-starved ring, loaded with MIM capacitors and powered from a 1.2 V
rail that a regulator derives from the chip's 0.5 V reference. A level
shifter and a Schmitt restorer bring the ring clock to VDD, and a wake-up
gate releases it on CLK after four counted cycles. A 5-bit TRIM code takes
resistor and mirror groups out of the PTAT source together, and so sets the
PTAT share of the sum and its temperature slope. The 6-bit FREQ code sets
the frequency. Both codes are found once for each part at 1.8 V and then
held.

## 1 Block diagram

```
 VREF ---------------------------+---------------------------+
                                 v                           v
 TRIM --> ptat --- IREG ----> regulator --- VRAIL 1.2 V --+  shifter: level shifter,
           |                                  |           |  Schmitt, POR
           | IPTAT                            v           |    ^ OUT, OUTB   | CLKR, PORB
           |                         ctat (own string)    |    |             v
           +-------> ISUM <----- ICTAT ---+               |    |    EN --> wake_gate --> CLK
                      |                                   v    |             |
 FREQ ------------> dac --------- IOSC ------------> ring (5 stages, MIM)    | RUN, RUNB
                                                                             v
                                                                  every analog block
```

## 2 Results

The tables give every row as a whole sign-off run judged it: `.ci/run` on a
clean clone at commit 77370af on 2026-12-24 (run G). Both configurations
ran. signoff/digwake.toml judges the macro with the schematic netlists of
the ptat, ctat, regulator and shifter cells and of the gate's kit cells,
and with the core (DAC and ring) as extracted from its layout.
signoff/core.toml judges the drawn core alone. The real-number model is not
built. Each cell gives the least and greatest figure at that corner. Run G
ended SIGNOFF PASS for the core and SIGNOFF FAIL for the macro: besides the
rows on the pending list, mismatch sample 3 of the trim bench hung in
ngspice's operating point and gave no drift or supply figure, so the
mismatch cells of those rows hold the four other samples. That hang now
stands on the pending list too (section 7).

The wakeup bench wakes the macro in two ways. The extreme code pairs, TRIM
31 with FREQ 0 and TRIM 0 with FREQ 63, are woken with EN 2 us after a 5 us
supply ramp, and the fast pair twice more, after a disable and after a long
sleep. The codes that the trim bench finds at each corner are woken with EN
rising as a 1 us and as a 0.2 us supply ramp ends. The wakeup and
first_period cells give the range of the extreme pairs, then the two
ramp-end runs in that order.

| Row                    | Limit             | tt               | ss_cold          | ff_hot           | mismatch at tt   |
|------------------------|-------------------|------------------|------------------|------------------|------------------|
| freq_trimmed           | 0.99 to 1.01 MHz  | 1.0024           | -                | -                | -                |
| freq_trimmed_corners   | 0.99 to 1.01 MHz  | 1.0024           | 0.8201 (missed)  | 1.1061 (missed)  | -                |
| drift                  | -3 to +3 %        | -0.11 to 0.11    | -0.23 to 0.28    | -0.25 to 0.05    | -0.19 to 0.21 (4 of 5 samples) |
| supply                 | -3 to +3 %        | -1.03 to 0.97    | -1.30 to 1.23    | -0.56 to 0.50    | -1.11 to 1.02 (4 of 5 samples) |
| dac_steps              | 0 to 1 %          | 0.55 to 0.92     | 0.54 to 0.91     | 0.58 to 0.96     | 0.49 to 0.96     |
| dac_span_low           | at most -20 %     | -22.05           | -21.86           | -23.05           | -                |
| dac_span_high          | at least 20 %     | 20.39            | 19.98 (missed)   | 21.55            | -                |
| wakeup                 | at most 10 us     | 4.39 to 6.27; 5.17, 5.22 | 6.68 to 9.87; 8.08, 8.42 | 3.23 to 4.58; 3.79, 3.81 | -  |
| duty                   | 40 to 60 %        | 47.4 to 48.6     | 47.6 to 48.6     | 47.4 to 49.7     | 46.9 to 48.9     |
| runts                  | 0                 | 0                | 0                | 0                | -                |
| active_current         | at most 12 uA     | 9.02             | -                | -                | -                |
| powerdown              | at most 250 nA    | -                | -                | 23.4 to 44.9     | -                |
| regulator_phase_margin | at least 45 deg   | 56.7 to 72.1     | 53.6 to 67.6     | 73.1 to 83.2     | -                |
| ptat_startup           | at most 5 us      | 1.29             | 1.82             | 0.96             | -                |
| model_agreement, gate_bench, gate_reset, flow rows | | not built | | | |

The drawn core, extracted, from run H of `.ci/run` (commit 35a2d98,
2026-12-24, which changed only documents and the pending list after run
G); both runs ended SIGNOFF PASS for the core:

| Row       | Limit    | tt           | ss_cold      | ff_hot       |
|-----------|----------|--------------|--------------|--------------|
| dac_steps | 0 to 1 % | 0.55 to 0.92 | 0.54 to 0.91 | 0.58 to 0.96 |

DRC found no violation and LVS matched the layout with its schematic. The
cell covers 99,621 um2 (doc/core_layout.rst).

Rows of the project's own, from run G, with first_period from the
same wakeup runs as above (the extreme pairs, then EN at the end of a 1 us
and of a 0.2 us ramp at the corner's trimmed codes):

| Row               | Limit            | tt              | ss_cold         | ff_hot          |
|-------------------|------------------|-----------------|-----------------|-----------------|
| trim_start        | -0.02 to 0.02 %  | -0.0196         | -0.0365 (missed)| -0.0018         |
| ring_slope        | -5 to +5 %       | 2.13            | -               | -               |
| ring_leakage      | at most 2 %      | 0.07            | 0.01            | 0.48            |
| ring_mim_share    | at least 85 %    | 68.0 (missed)   | 71.9 (missed)   | 63.8 (missed)   |
| ring_hold         | at most 50 mV    | 48.1            | 36.2            | 62.7 (missed)   |
| ring_restart      | at most 2 us     | 1.30            | 1.75            | 1.01            |
| late_edges        | 0                | 0               | 0               | 0               |
| first_period      | -3 to +3 %       | -0.17 to 2.94; 0.86, 1.13 | 0.40 to 2.76; 3.05, 3.17 (missed) | -2.09 to 1.04; -0.29, -0.05 |
| dip_reset_release | 1.25 to 1.55 V   | 1.418           | 1.432           | 1.393           |
| dip_reset_rearm   | at least 1       | 1               | 1               | 1               |
| dip_runts         | 0                | 0               | 0               | 0               |
| dip_recovery      | at most 10 us    | 5.11            | 6.39            | 3.71            |

The trim bench found TRIM 17 and FREQ 34 at tt, TRIM 30 and FREQ 63 at
ss_cold and TRIM 7 and FREQ 0 at ff_hot. The planted faults were caught:
dac_group_doubled (eight dummies of the layout drawn as group-3 units) by
dac_steps of the macro, and dac_unit_open (a DAC unit whose drain is left
open in the layout script) by LVS of the core.

The extracted core runs the ring 10 to 11% slower than its schematic, so
the summing diode and the detector were narrowed to bring tt back near
FREQ 32 (Digwake design failures, section 26). On the extracted core the
settled trim point reads short of the ramp point at ss_cold (section 27), the held ring node drifts on leakage at ff_hot because RUN
stops IOSC as well (section 28), and the MIM share falls further with the
drawn wiring. A first attempt at the corners' own trim, a TRIM that steers
equal 27 C units between the PTAT and CTAT outputs, trimmed ff_hot into the
row on the schematic core but left ss_cold 4.4% short, and was not taken
(section 29). The PTAT start-up's kick node and the regulator's OTA
mirror are held at VDD while RUN is low, so that EN may rise as soon as a
fast supply ramp ends (section 31); with EN at the end of the ramp the
first released period at ss_cold still reads 3.05 and 3.17% long.

Outside the sign-off, and on the schematic core, `make seeds` trimmed the
macro at tt for 20 mismatch seeds that the sign-off does not use, on the
circuit of commit 1a79e4d (doc/fresh_seeds.rst). Nineteen trimmed to 0.997
to 1.004 MHz with TRIM 10 to 17 and FREQ 17 to 42, drift within 0.26% and
supply sensitivity within 1.11%. Seed 17 failed on a settled point whose
period was still moving, before such a point could run again from a supply
ramp. `make crossings` ran each block's shortest bench and the trim bench
at ss_cold, ff_hot_low, ss_rc_low and ff_rc_high on the circuit of commit
74965c1 (doc/crossings.rst). ss_rc_low and ff_rc_high trim to 0.9977 and
1.0037 MHz, but at TRIM 31 and 0. dac_span_high reads 19.53% at ss_rc_low
against 20%. Drift stays within -0.82% to +0.66% at every crossing. Neither
was repeated on the extracted core.

## 3 Set-up

The project needs ngspice, xschem, Magic, Yosys with read_slang, Tcl 8.6
with tcllib, GNU make, patch, the SKY130 kit under `$PDK_ROOT`, and `signoff`,
the sign-off command that judges the project. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item
stands in signoff/pending.

The main job trims the macro at typical and then wakes it up. It prints each
trim point as its simulation finishes, then the codes, the trimmed frequency
and the wake-up times:

    make wake

It runs the trim bench on five single-threaded ngspice sessions and the
wake-up bench on three, side by side. The other targets are listed below.

| Target          | Runs                                                                   |
|-----------------|------------------------------------------------------------------------|
| `make build`    | leaf netlists from xschem, the gate synthesised and written as SPICE   |
| `make check`    | tests of the measurement, trim, netlist and record code                |
| `make trim`     | the trim bench at typical, one session                                 |
| `make sweeps`   | the block benches (ring, ctat, regulator_line, shifter, startup) at the three corners |
| `make crossings`| each block's shortest bench and the trim bench at the crossings, recorded in doc/crossings.rst |
| `make seeds`    | the trim bench at typical for 20 fresh mismatch seeds, recorded in doc/fresh_seeds.rst |
| `make signoff`  | `signoff run` on every configuration in signoff/                       |

The trim and wake-up benches read `DIGWAKE_WORKERS`, the number of ngspice
sessions to run side by side (one when it is unset). The targets that call
`signoff sim` take `JOBS`, the number of bench runs side by side (all cores
when it is unset), for example `make seeds JOBS=3`. `.ci/run` builds
everything from source, runs the tests and runs `signoff run` on every
configuration in signoff/.

## 4 Ports

The macro has the following ports. EN and the codes are static VDD-level
logic.

| Port      | Direction | Level               | Function                                       |
|-----------|-----------|---------------------|------------------------------------------------|
| VDD       | supply    | 1.62 to 1.98 V      | every block, and the rail through the pass device |
| VSS       | ground    | 0 V                 |                                                |
| VREF      | input     | 0.5 V               | regulator reference, present before EN         |
| EN        | input     | VDD logic           | high runs the clock, low powers down; may rise as soon as VDD is within 1.62 to 1.98 V |
| TRIM[4:0] | input     | VDD logic           | PTAT resistor segments                         |
| FREQ[5:0] | input     | VDD logic           | frequency DAC                                  |
| CLK       | output    | VDD logic           | released clock, low while powered down         |

## 5 Files

The sources are laid out as follows.

| Path                    | Contents                                                   |
|-------------------------|------------------------------------------------------------|
| xschem/                 | leaf cells: ptat, ctat, dac, regulator, ring, shifter      |
| spice/                  | core.spice (dac and ring) and digwake.spice (the macro)    |
| layout/                 | core.tcl, the Magic script that draws the core             |
| rtl/, syn/              | wake-up gate in SystemVerilog and its Yosys script         |
| scripts/                | trim search, ngspice session, waveform measures, ring probes of the extracted core, checked xschem netlister, gate netlister, main job, study records |
| benches/                | ngspice decks and Tcl benches                              |
| signoff/                | sign-off configuration, locked limits, pending list        |
| tests/                  | tests of the Tcl code, their cases, and the planted faults |
| studies/                | corners of the crossings, outside the sign-off             |
| doc/                    | design review table, design failures, core layout and its picture, fresh seeds, crossings |

The gate is synthesised to sky130_fd_sc_hd cells, and scripts/gate_spice.tcl
writes the mapped netlist as a SPICE subcircuit of the kit's cells, so that
ngspice runs the gate as transistors. Generated netlists go to build/ and are
not committed.

## 6 Run time

Run G of `.ci/run` (commit 77370af, clean clone, empty HOME, 2026-12-24,
nothing else running) ended SIGNOFF PASS for the core and SIGNOFF FAIL for
the macro, with exit status 1, because mismatch sample 3 of the trim bench
hung until its 60 minute time-out. It took 64.5 minutes of wall time on 8
cores and 3.98 CPU-hours of user and system time (/usr/bin/time), about
one of them in the hung sample, over the 3 CPU-hour budget. Its benches
were not timed one by one. Run H (commit 35a2d98, the pending list
updated, same conditions) hung on the same sample and ended SIGNOFF
OPEN for the macro with exit status 0, in 66.8 minutes and 3.56
CPU-hours. Run F (commit a79b3f3, 2026-12-23), before the
wakeup bench had its two ramp-end runs, took 32.4 minutes and 3.63
CPU-hours. The benches' own times in run F add up as follows, from the
first and last file that each run wrote:

| Bench       | Runs                              | Seconds |
|-------------|-----------------------------------|---------|
| trim        | 3 corners and 5 mismatch samples  | 7178    |
| wakeup      | 3 corners and 5 mismatch samples  | 2128    |
| dac         | 3 corners and 10 mismatch samples | 1357    |
| ring        | 3 corners                         | 515     |
| startup     | 3 corners                         | 510     |
| supply_dip  | 3 corners                         | 434     |
| powerdown   | 1 corner                          | 148     |

The trim bench ran 153 points in its eight runs, about 47 s a point. Run D
(commit 3705878, schematic core) had taken 4.45 CPU-hours. Since then the
parallel units of the PTAT and CTAT cells are one kit device each, which cut
a trim point by about 15% in a single-point comparison (same period
within 0.002%), the dac bench reads two periods a code and a mismatch sample runs
its steps alone, and a wake-up mismatch sample stays awake only for its
duty periods. The extracted core made every whole-circuit run dearer, and
the ring and startup benches most of all. The cut still needed stands in
signoff/pending.

The main job `make wake` took 11.1 minutes of wall time and 31 minutes of
CPU time on 8 cores (/usr/bin/time, 2026-12-23, on the circuit of commit
f5af199, before the DAC base, reset and rail changes). It was not timed
again on the extracted core.

## 7 Open items

Every row that is not met at some corner, and every part of the
specification not built yet, stands in signoff/pending with its best figure
and reason; `.ci/run` prints that list.
