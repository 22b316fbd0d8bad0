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

The table gives every row as the last sign-off run judged it:
`signoff run signoff/digwake.toml` inside `.ci/run` on a clean clone at
commit 1a4d921 on 2026-12-23. All figures come from the schematic netlists
in ngspice; no layout has been extracted yet, and the real-number model is
not built. Each cell gives the least and greatest figure at that corner.
That run ended SIGNOFF FAIL, because the trim bench at ff_hot and the
supply_dip bench at ss_cold gave no figures; those rows and the missed ones
stand in signoff/pending.

| Row                    | Limit             | tt               | ss_cold          | ff_hot           | mismatch at tt   |
|------------------------|-------------------|------------------|------------------|------------------|------------------|
| freq_trimmed           | 0.99 to 1.01 MHz  | 0.9979           | -                | -                | -                |
| freq_trimmed_corners   | 0.99 to 1.01 MHz  | 0.9979           | 0.8459 (missed)  | 1.1835 (missed)* | -                |
| drift                  | -3 to +3 %        | -0.12 to 0.05    | -0.34 to 0.30    | -0.43 to 0.11*   | -0.24 to 0.11    |
| supply                 | -3 to +3 %        | -0.96 to 0.89    | -1.30 to 1.23    | -0.54 to 0.48*   | -1.09 to 1.02    |
| dac_steps              | 0 to 1 %          | 0.56 to 0.93     | 0.55 to 0.91     | 0.60 to 0.98     | 0.48 to 0.94     |
| dac_span_low           | at most -20 %     | -22.28           | -21.98           | -23.36           | -                |
| dac_span_high          | at least 20 %     | 20.69            | 20.25            | 21.96            | -                |
| wakeup                 | at most 10 us     | 4.02 to 6.33     | 6.36 to 9.85     | 2.87 to 4.76     | -                |
| duty                   | 40 to 60 %        | 47.6 to 49.0     | 47.5 to 48.3     | 48.2 to 50.6     | 47.3 to 50.0     |
| runts                  | 0                 | 0                | 0                | 0                | -                |
| active_current         | at most 12 uA     | 8.69             | -                | -                | -                |
| powerdown              | at most 250 nA    | -                | -                | 22.2 to 43.8     | -                |
| regulator_phase_margin | at least 45 deg   | 56.7 to 72.1     | 53.6 to 67.6     | 73.1 to 83.2     | -                |
| ptat_startup           | at most 5 us      | 1.49 to 1.51     | 2.06 to 2.10     | 1.15             | -                |
| model_agreement, gate_bench, gate_reset, flow rows | | not built | | | |

Rows of the project's own, from the same run:

| Row               | Limit            | tt              | ss_cold         | ff_hot          |
|-------------------|------------------|-----------------|-----------------|-----------------|
| trim_start        | -0.02 to 0.02 %  | -0.0146         | -0.0161         | -0.0036*        |
| ring_slope        | -5 to +5 %       | 1.42            | -               | -               |
| ring_leakage      | at most 2 %      | 0.09            | 0.01            | 0.59            |
| ring_mim_share    | at least 85 %    | 74.8 (missed)   | 78.5 (missed)   | 70.8 (missed)   |
| ring_hold         | at most 50 mV    | 0               | 0               | 0               |
| ring_restart      | at most 2 us     | 1.03            | 1.22            | 0.91            |
| late_edges        | 0                | 0               | 0               | 0               |
| first_period      | -3 to +3 %       | -0.11 to 1.98   | 0.39 to 2.88    | -1.74 to -1.27  |
| dip_reset_release | 1.25 to 1.55 V   | 1.418           | no figure       | 2e-6 (missed)   |
| dip_reset_rearm   | at least 1       | 1               | no figure       | 1               |
| dip_runts         | 0                | 1 (missed)      | no figure       | 0               |
| dip_recovery      | at most 10 us    | 5.24            | no figure       | 3.68            |

The figures marked * come from `signoff sim signoff/digwake.toml trim
--corner ff_hot` at commit d4260bf, after the sign-off run's trim bench had
stopped at ff_hot on a settled point with no clock; such a point now runs
again from a supply ramp. No whole sign-off run has been made since. The
trim bench found TRIM 15 and FREQ 27 at tt, TRIM 28 and FREQ 63 at ss_cold
and TRIM 4 and FREQ 0 at ff_hot. The planted fault dac_group_doubled was caught by dac_steps.

## 3 Set-up

The project needs ngspice, xschem, Yosys with read_slang, Tcl 8.6 with
tcllib, GNU make, patch, the SKY130 kit under `$PDK_ROOT`, and `signoff`,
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
| rtl/, syn/              | wake-up gate in SystemVerilog and its Yosys script         |
| scripts/                | trim search, ngspice session, waveform measures, checked xschem netlister, gate netlister, main job, study records |
| benches/                | ngspice decks and Tcl benches                              |
| signoff/                | sign-off configuration, locked limits, pending list        |
| tests/                  | tests of the Tcl code, their cases, and the planted faults |
| studies/                | corners of the crossings, outside the sign-off             |
| doc/                    | design review table and design failures                    |

The gate is synthesised to sky130_fd_sc_hd cells, and scripts/gate_spice.tcl
writes the mapped netlist as a SPICE subcircuit of the kit's cells, so that
ngspice runs the gate as transistors. Generated netlists go to build/ and are
not committed.

## 6 Run time

The last whole run of `.ci/run` (commit 1a4d921, 2026-12-23) took 41
minutes of wall time on 8 cores and 4.08 CPU-hours (user and system time
from /usr/bin/time), over the 3 CPU-hour budget. The run before it (commit
fa95375) took 33 minutes and 3.09 CPU-hours. The trim bench's eight runs
(three corners and five mismatch samples, each about 22 points of about
50 s) take most of it.

Three changes have cut the CPU time of the longest benches since then. The
trim and wake-up sessions keep only the vectors that they measure, where a
trim session used to keep every vector of every point. The trim search runs
its second TRIM code where the slope's change of about 0.5 points a code
puts it, and its first FREQ code where the DAC's law puts it from the 27 C
frequency read between the slope points, so that it needs three points fewer
and finds the same codes. Each dac code's window is sized from the period
of the code before, and the steps are read from the four periods after the
second ring rise, where neighbouring codes settle alike. Measured
with /usr/bin/time under `signoff sim --samples 0` on 2026-12-23:

| Bench run     | Before          | After           | Figures                                     |
|---------------|-----------------|-----------------|---------------------------------------------|
| trim, tt      | 1272 s, 22 runs | 784 s, 19 runs  | every point and row the same                |
| trim, ss_cold | -               | 703 s, 18 runs  | every point the same as in the last run     |
| trim, ff_hot  | -               | 1045 s, 20 runs | every row the same as in the last run       |
| dac, tt       | 258 s           | 180 s           | steps within 0.0012 points, spans the same  |
| dac, ss_cold  | -               | 170 s           | steps within 0.0011 points, spans the same  |
| dac, ff_hot   | -               | 172 s           | steps within 0.0046 points, spans the same  |
| wakeup, tt    | 648 s           | 532 s           | every figure the same                       |

The planted fault dac_group_doubled still gives steps of +7.58%, -5.20% and
-4.61% at tt.

Scaled by the share of each bench in the last whole run, the whole run
would take about 2.8 CPU-hours, and about 0.1 more for the trim run at
ff_hot, which that run cut short. This leaves little room under the budget.
No whole run has been made since.

The main job `make wake` took 11.1 minutes of wall time and 31 minutes of
CPU time on 8 cores (/usr/bin/time, 2026-12-23, on the circuit of commit
f5af199, before the DAC base, reset and rail changes).

## 7 Open items

Every row that is not met at some corner, and every part of the
specification not built yet, stands in signoff/pending with its best figure
and reason; `.ci/run` prints that list.
