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

The table gives every row of the specification as the sign-off run judged
it. All figures come from the schematic netlists in ngspice (no layout has
been extracted yet, and the real-number model is not built). They were made
by `signoff run signoff/digwake.toml` inside `.ci/run` on a clean clone of
this repository on 2026-12-23 (commit 7294435), unless marked. Each cell
holds the figure nearest to, or farthest past, its limit at that corner.

| Row                    | Limit               | tt      | ss_cold | ff_hot  | mismatch at tt | Status   |
|------------------------|---------------------|---------|---------|---------|----------------|----------|
| freq_trimmed           | 0.99 to 1.01 MHz    | 1.0005  | -       | -       | -              | met      |
| freq_trimmed_corners   | 0.99 to 1.01 MHz    | 1.0005  | 0.8161  | 1.0745* | -              | pending  |
| drift                  | -3 to +3 %          | -1.60   | -4.64   | -4.33*  | -2.65          | pending  |
| drift_stretch          | -1 to +1 %          | -1.60   | -4.64   | -4.33*  | -              | stretch, missed |
| supply                 | -3 to +3 %          | -0.61   | -0.78   | -0.12*  | -0.68          | see below |
| dac_steps              | 0 to 1 %            | 0.89    | 0.86    | 1.19    | 0.91           | pending  |
| dac_span_low           | at most -20 %       | -21.99  | -21.12  | -24.33  | -              | met      |
| dac_span_high          | at least 20 %       | 21.60   | 20.17   | 24.33   | -              | met      |
| wakeup                 | at most 10 us       | 3.72    | 6.44    | 3.53    | -              | met      |
| duty                   | 40 to 60 %          | 51.32   | 49.72   | 53.61   | 51.97          | met      |
| runts                  | 0                   | 0       | 0       | 0       | -              | met      |
| active_current         | at most 12 uA       | 8.58    | -       | -       | -              | met      |
| powerdown              | at most 250 nA      | -       | -       | 34.5    | -              | met      |
| powerdown_stretch      | at most 50 nA       | -       | -       | 34.5    | -              | stretch, met |
| regulator_phase_margin | at least 45 deg     | 56.1    | 56.8    | 66.2    | -              | met      |
| ptat_startup           | at most 5 us        | 1.34    | 1.49    | 1.12    | -              | met      |
| model_agreement        | -1.5 to +1.5 %      | -       | -       | -       | -              | not built |
| gate_bench, gate_reset | 0                   | -       | -       | -       | -              | not built |
| flow_routing, flow_setup, flow_hold | 0, 0 ns, 0 ns | - | -   | -       | -              | not built |

The figures marked * come from the trim bench at ff_hot in the first
sign-off run on 2026-12-22 (commit 2df8a9d), whose trim search and sweep
made the same frequencies. In the later run ngspice exited during one
ff_hot transient late in the bench's session, so that run has no ff_hot
trim figures. The same point ran cleanly in a fresh ngspice session, and the
trim bench now reruns a point once in a new session when ngspice exits. The
supply row is met at every corner in the figures above, but the sign-off run
that includes this rerun has not been made. The mismatch column for supply,
drift and duty gives the worst of five samples, and for dac_steps the worst
of ten.

The trim bench found TRIM 21 and FREQ 54 at tt, where the frequency is
1.0005 MHz at 27 C and 1.8 V. At the held codes the frequency moves by
-1.60% at -40 C, -1.13% at -20 C, -0.57% at 0 C, +0.04% at 50 C, -0.43% at
70 C and -1.12% at 85 C, and by at most 0.61% between 1.62 and 1.98 V. The
curve is bowed, with its peak near 50 C. At ss_cold and ff_hot the codes end
at the limits of their ranges (TRIM 31 and FREQ 63, TRIM 0 and FREQ 0), so
the corners are not trimmed to 1 MHz yet. The pending list gives the
figures and the reasons.

The wake-up bench ramps the supply from zero and wakes the macro three
times: after the ramp, 2 us after a disable (about 1 us after RUN falls), and
after a 30 us sleep. A fourth run starts the gate's registers and the level
shifter's latch at 1. Over the four wake-ups at tt the wake-up time was
3.61 to 3.72 us, the duty cycle of the first five released periods 49.9 to
51.3%, and no runt pulse occurred.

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
sessions to run side by side (one when it is unset). `.ci/run` builds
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

One whole-circuit transient of the trim bench (20.4 us of the macro with
its drivers: 579 MOSFETs in the macro, 675 with the drivers and the clock
load) took 94 s of CPU time at tt, in a single ngspice run of the trim
bench's deck on 2026-12-23 while a sign-off run loaded every core. The
relative tolerance of 1e-4 that keeps the gate's registers from flipping
(Digwake design failures, section 2) made the 103 us wake-up transient at
tt take 1.6 times as long as the default tolerance.

The first whole run of `.ci/run` on 8 cores took 52 minutes 48 seconds of
wall time and 6.0 hours of CPU time, measured by /usr/bin/time on
2026-12-22. That is longer than the 30 minutes planned. The trim bench
dominates: each of its eight runs (three corners and five mismatch samples)
makes about 24 whole-circuit transients in one ngspice session, and the
wake-up bench, which makes its own trim search before it wakes the macro,
comes second.

The second whole run, on 2026-12-23 (commit 7294435), took 1 hour 3
minutes of wall time and 7.7 hours of CPU time, with a longer measuring
window in the trim bench for the slow corner. Both runs stay inside the
2 hour limit of CI, but not inside the planned 30 minutes.

## 7 Open items

Every row that is not met at some corner, and every part of the
specification not built yet, stands in signoff/pending with its best figure
and reason; `.ci/run` prints that list.
