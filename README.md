# Digwake

Digwake is a temperature-compensated 1 MHz clock macro for low-power
microcontrollers on SKY130. A PTAT current and a CTAT current from one
biased nfet_01v8 are summed in a PMOS mirror. A 6-bit binary-weighted DAC
scales the sum into the bias current of a five-stage current-starved ring,
loaded with MIM capacitors and powered from a 1.2 V rail that a regulator
derives from the chip's 0.5 V reference. A level shifter and a Schmitt
restorer bring the ring clock to VDD, and a wake-up gate releases it on CLK
after four counted cycles. A 5-bit TRIM code sets the PTAT resistor, and so
the temperature slope of the sum. The 6-bit FREQ code sets the frequency.
Both codes are found once for each part at 1.8 V and then held.

## 1 Block diagram

```
 VREF --> regulator ---- VRAIL 1.2 V -------------------+
           | VTAP (own string)  ^ IREG                   |
           v                    |                        v
 TRIM --> ptat -- IPTAT --+     |            +------- core -----------+
           | IREP         |     |            |                        |
           v              +-- ISUM --> dac --+--IOSC--> ring (5 x MIM)|
          ctat -- ICTAT --+             ^    +-----------+------------+
                                       FREQ              | OUT, OUTB
                                                         v
 EN --> wake_gate <---- CLKR, PORB ---- shifter (level shifter, Schmitt, POR)
           | RUN, RUNB to every analog block
           v
          CLK
```

## 2 Ports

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

## 3 Results

RESULTS_TABLE

## 4 Set-up

The project needs ngspice, xschem, Yosys with read_slang, Tcl 8.6, GNU make,
patch, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
that judges the project. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failing item stands in
signoff/pending.

The main job trims the macro at typical and then wakes it up, printing the
codes, the trimmed frequency and the wake-up times:

    make wake

The tests of the measurement and netlist code:

    make check

`make trim` prints the codes and every frequency of the trim bench at
typical, and `.ci/run` builds everything from source, runs the tests and
runs `signoff run` on every configuration in signoff/.

## 5 Files

The sources are laid out as follows.

| Path                    | Contents                                                   |
|-------------------------|------------------------------------------------------------|
| xschem/                 | leaf cells: ptat, ctat, dac, regulator, ring, shifter      |
| spice/                  | core.spice (dac and ring) and digwake.spice (the macro)    |
| rtl/, syn/              | wake-up gate in SystemVerilog and its Yosys script         |
| scripts/                | trim search, ngspice session, waveform measures, gate netlister |
| benches/                | ngspice decks and Tcl benches                              |
| signoff/                | sign-off configuration, locked limits, pending list        |
| tests/                  | tests of the Tcl code, their cases, and the planted faults |
| doc/                    | design review table and design failures                    |

The gate is synthesised to sky130_fd_sc_hd cells, and scripts/gate_spice.tcl
writes the mapped netlist as a SPICE subcircuit of the kit's cells, so that
ngspice runs the gate as transistors. Generated netlists go to build/ and are
not committed.

## 6 Run time

RUN_TIME

## 7 Open items

Every row that is not met at some corner, and every part of the
specification not built yet, stands in signoff/pending with its best figure
and reason; `.ci/run` prints that list.
