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
clean clone at commit 3705878 on 2026-12-23 (run D). Both configurations
ran. signoff/digwake.toml judges the macro with the schematic netlists of
every block, and signoff/core.toml judges the drawn core alone on its
extracted netlist. The real-number model is not built. Each cell gives the
least and greatest figure at that corner. Run D ended SIGNOFF PASS for the
core and SIGNOFF OPEN for the macro: every item that failed stands in
signoff/pending, so the macro is not signed off.

| Row                    | Limit             | tt               | ss_cold          | ff_hot           | mismatch at tt   |
|------------------------|-------------------|------------------|------------------|------------------|------------------|
| freq_trimmed           | 0.99 to 1.01 MHz  | 0.9979           | -                | -                | -                |
| freq_trimmed_corners   | 0.99 to 1.01 MHz  | 0.9979           | 0.8459 (missed)  | 1.1835 (missed)  | -                |
| drift                  | -3 to +3 %        | -0.12 to 0.05    | -0.35 to 0.30    | -0.43 to 0.11    | -0.24 to 0.11    |
| supply                 | -3 to +3 %        | -0.95 to 0.89    | -1.30 to 1.23    | -0.54 to 0.48    | -1.09 to 1.02    |
| dac_steps              | 0 to 1 %          | 0.56 to 0.93     | 0.55 to 0.92     | 0.59 to 0.98     | 0.48 to 0.94     |
| dac_span_low           | at most -20 %     | -22.28           | -21.98           | -23.36           | -                |
| dac_span_high          | at least 20 %     | 20.69            | 20.25            | 21.96            | -                |
| wakeup                 | at most 10 us     | 4.02 to 6.33     | 6.36 to 9.85     | 2.87 to 4.76     | -                |
| duty                   | 40 to 60 %        | 47.6 to 49.0     | 47.5 to 48.3     | 48.2 to 50.6     | 47.4 to 50.0     |
| runts                  | 0                 | 0                | 0                | 0                | -                |
| active_current         | at most 12 uA     | 8.68             | -                | -                | -                |
| powerdown              | at most 250 nA    | -                | -                | 22.1 to 43.7     | -                |
| regulator_phase_margin | at least 45 deg   | 56.7 to 72.1     | 53.6 to 67.6     | 73.1 to 83.2     | -                |
| ptat_startup           | at most 5 us      | 1.49 to 1.51     | 2.06 to 2.10     | 1.15             | -                |
| model_agreement, gate_bench, gate_reset, flow rows | | not built | | | |

The drawn core, extracted, from the same run:

| Row       | Limit    | tt           | ss_cold      | ff_hot       |
|-----------|----------|--------------|--------------|--------------|
| dac_steps | 0 to 1 % | 0.56 to 0.93 | 0.55 to 0.92 | 0.59 to 0.98 |

DRC found no violation, LVS matched 186 devices and 14 ports, and the cell
covered 110,084 um2. The macro's benches now simulate the extracted core.
Its summing diode and detector were narrowed for it, so that tt trims at
TRIM 17 and FREQ 34 (1.0024 MHz), and the cell now covers 99,621 um2
(doc/core_layout.rst, Digwake design failures, section 26). The rows below
come from the schematic and predate that change.

Rows of the project's own, from the same run (schematic):

| Row               | Limit            | tt              | ss_cold         | ff_hot          |
|-------------------|------------------|-----------------|-----------------|-----------------|
| trim_start        | -0.02 to 0.02 %  | -0.0135         | -0.0141         | -0.0031         |
| ring_slope        | -5 to +5 %       | 1.42            | -               | -               |
| ring_leakage      | at most 2 %      | 0.09            | 0.01            | 0.59            |
| ring_mim_share    | at least 85 %    | 74.8 (missed)   | 78.5 (missed)   | 70.8 (missed)   |
| ring_hold         | at most 50 mV    | 0               | 0               | 0               |
| ring_restart      | at most 2 us     | 1.03            | 1.22            | 0.91            |
| late_edges        | 0                | 0               | 0               | 0               |
| first_period      | -3 to +3 %       | -0.10 to 1.98   | 0.40 to 2.88    | -1.74 to -1.27  |
| dip_reset_release | 1.25 to 1.55 V   | 1.418           | 1.432           | 1.393           |
| dip_reset_rearm   | at least 1       | 1               | 1               | 1               |
| dip_runts         | 0                | 0               | 0               | 0               |
| dip_recovery      | at most 10 us    | 5.60            | 9.88            | 3.68            |

The trim bench found TRIM 15 and FREQ 27 at tt, TRIM 28 and FREQ 63 at
ss_cold and TRIM 4 and FREQ 0 at ff_hot. The planted faults were caught:
dac_group_doubled by dac_steps of the macro, and dac_unit_open (a DAC unit
whose drain is left open in the layout script) by LVS of the core.

Outside the sign-off, `make seeds` trimmed the macro at tt for 20 mismatch
seeds that the sign-off does not use, on the circuit of commit 1a79e4d
(doc/fresh_seeds.rst). Nineteen trimmed to 0.997 to 1.004 MHz with TRIM 10
to 17 and FREQ 17 to 42, drift within 0.26% and supply sensitivity within
1.11%. Seed 17 failed on a settled point whose period was still moving,
before such a point could run again from a supply ramp.
`make crossings` ran each block's shortest bench and the trim bench at
ss_cold, ff_hot_low, ss_rc_low and ff_rc_high on the circuit of commit
74965c1 (doc/crossings.rst). ss_rc_low and ff_rc_high trim to 0.9977 and
1.0037 MHz, but at TRIM 31 and 0. dac_span_high reads 19.53% at ss_rc_low
against 20%. Drift stays within -0.82% to +0.66% at every crossing.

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
| EN        | input     | VDD logic           | high runs the clock, low powers down           |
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
| scripts/                | trim search, ngspice session, waveform measures, checked xschem netlister, gate netlister, main job, study records |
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

Run D of `.ci/run` (commit 3705878, clean clone, empty HOME, 2026-12-23)
took 42.5 minutes of wall time on 8 cores and 4.45 CPU-hours of user and
system time (/usr/bin/time), over the 3 CPU-hour budget. Two other
single-threaded ngspice runs of the crossings shared the machine for all of
it. Run C (commit 74965c1) took 45.9 minutes and 4.46 CPU-hours with three
other ngspice runs beside it, and run B (commit 1a4d921) 41 minutes and
4.08 CPU-hours. The benches' own times in run C add up as follows, from the
first and last file that each run wrote:

| Bench       | Runs                              | Seconds |
|-------------|-----------------------------------|---------|
| trim        | 3 corners and 5 mismatch samples  | 8748    |
| wakeup      | 3 corners and 5 mismatch samples  | 3747    |
| dac         | 3 corners and 10 mismatch samples | 3088    |
| supply_dip  | 3 corners                         | 479     |
| powerdown   | 3 corners                         | 178     |
| ring        | 3 corners                         | 162     |
| startup     | 3 corners                         | 141     |

The trim bench ran 133 points in its eight runs, about 66 s a point. Since
run B, the trim and wake-up sessions keep only the vectors that they
measure, the trim search needs three points fewer, and each dac code's
window is sized from the period of the code before. On single bench runs
(`signoff sim --samples 0`) these cut the trim bench at tt from 1272 to
784 s, the dac bench at tt from 258 to 180 s and the wake-up bench at tt
from 648 to 532 s, with the same codes and figures, but the whole run did
not follow. The cut still needed stands in signoff/pending.

The main job `make wake` took 11.1 minutes of wall time and 31 minutes of
CPU time on 8 cores (/usr/bin/time, 2026-12-23, on the circuit of commit
f5af199, before the DAC base, reset and rail changes).

## 7 Open items

Every row that is not met at some corner, and every part of the
specification not built yet, stands in signoff/pending with its best figure
and reason; `.ci/run` prints that list.
