==========================
Digwake design review
==========================

The plan was reviewed before design work by reviewers who had no part in it
and worked from the requirements and the plan alone. Each finding below was
shown by a concrete failing case, and the plan was revised for it before the
first circuits were drawn. A second review of the plan added case S1. The
last column names the bench or run that covers each item and, where it has
run, its result on the schematic at tt (runs of ``signoff sim`` on
2026-12-22, and the sign-off run recorded in README.md).

.. list-table:: Review findings
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - R1
     - Wake-up from a supply ramp: only ISUM pulls the DAC's shared gate
       line, about 30 pF, from VDD to its working point, so IOSC is late by
       15 to 60 us and the 10 us wake-up row fails.
     - high
     - The DAC gets RUN and a boost of about 50 uA on its gate line, latched
       off by a detector device at the diode's current density. Diode and
       base are drawn at L=4 to keep the line small. Idle groups are steered
       into a dump diode so that code changes do not kick the line.
     - startup bench, iosc_settle_us 5.2 us (10 us ramp) and 4.8 us (1 ms
       ramp) at tt; wakeup bench wake_us, see README.md.
   * - R2
     - Code-32 frequency at ss_cold and ff_hot lies outside what a 1% step
       DAC can reach, because the CTAT current follows the nfet corner.
     - high
     - The CTAT gate sits a fixed overdrive above a replica nfet's gate. The
       corner spread is not yet met: ICTAT moves -10% and +14% at 27 C
       across the corners.
     - ctat study bench at three corners; trim bench freq_mhz at ss_cold and
       ff_hot. Open in signoff/pending.
   * - R3
     - A 1:1 PTAT to CTAT split leaves the sum at about +1000 ppm/K.
     - high
     - The split was set from simulated slopes: 12 PTAT output units and a
       VTAP of 0.23 V. The first split left the slope at -4.6% (see
       doc/failures.rst, entry 5).
     - trim bench drift_pct at tt, see README.md.
   * - R4
     - Regular-threshold inverters on a 1.2 V rail give the ring a minimum
       period near 27 C, so both ends of the range run slow.
     - high
     - lvt inverters and starving devices, 5 um wide. The ring has no
       turning point at any corner. The MIM is then about two thirds of each
       node's capacitance, short of four fifths.
     - ring study bench, 26 temperatures at three corners: no turning
       point; slopes -1870, -1190 and -2610 ppm/K at tt, ss_cold, ff_hot.
   * - R5
     - The curvatures of the PTAT and CTAT currents bow the sum by 1.8% or
       more.
     - high
     - Split chosen with the curvature in view. ICTAT bows -3.8% and the
       ring +1.3% at tt; the measured bow of the macro is in the trim bench.
     - trim bench drift_pct at -40, -20, 0, 50, 70 and 85 C.
   * - R6
     - Nothing resets the gate or the shifter latch during a supply ramp,
       so a register that powers up set passes a CLK pulse before EN.
     - high
     - A supply-threshold power-on reset in the shifter clears the gate's
       registers and holds CLKR low. The gate has no kit clock-gate cell.
     - wakeup bench with the registers and shifter latch starting at 1,
       runt_count counting any CLK pulse before EN; see README.md.
   * - R7
     - DAC unit mismatch at 70 um2 fails the 1% step at the 15 to 16 carry
       with 20 to 50% probability.
     - medium
     - Units of 10 by 20 um (200 um2), B = 120.
     - dac bench with 10 samples (dac_mismatch row) in sign-off.
   * - R8
     - At ss_cold and 1.62 V the OTA tail and the ring's PMOS bias diode
       lose their drain margin.
     - medium
     - lvt input pair and ring PMOS devices. OTA gain 60.6 dB and drain
       margins of 135 mV or more at ss_cold.
     - regulator_line bench at ss_cold: rail within -3.6 and +2.8 mV.
   * - R9
     - Trim searches in several benches overrun the 30 minute CI budget.
     - medium
     - Searches interpolate (at most 12 runs) and only the trim bench
       sweeps temperature and supply. The sign-off run is still longer than
       30 minutes; README.md records its time and the bench that dominates.
     - timed sign-off run, see README.md.
   * - R10
     - The gate's leakage and the bench drivers on the macro supply take
       the power-down current over its budget at ff_hot.
     - low
     - Every bench driver and the clock load sit on a supply of their own.
     - powerdown bench at ff_hot: 12.6 nA with codes low, 34.5 nA with
       codes high.
   * - S1
     - After EN falls and rises again 1 us after RUN falls, VRAIL would
       still be near 1.15 V and internal start-up nodes partly charged, so a
       slow-to-re-arm start-up or a timed boost could misbehave.
     - medium
     - VRAIL is discharged by an nfet while RUN is low. The PTAT start-up
       node is preset while RUN is low. The DAC boost is latched by a
       detector, not timed, and its gate line is pulled to VDD within about
       0.1 us of RUN falling.
     - startup bench restart after 1 us low: ptat_restart_us 1.29 us,
       iosc_restart_us 5.17 us at tt. wakeup bench wakes three times, the
       second 2 us after EN falls; see README.md.
