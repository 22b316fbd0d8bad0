==========================
Digwake design review
==========================

The plan was reviewed before design work by reviewers who had no part in it
and worked from the requirements and the plan alone. Each finding below was
shown by a concrete failing case, and the plan was revised for it before the
first circuits were drawn. A second review of the plan added case S1. The
last column names the bench that covers each item and its result on the
schematic, from the sign-off runs of 2026-12-22 and 2026-12-23 whose figures
the README gives, unless another run is named.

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
     - startup bench: iosc_settle_us 4.8 to 5.2 us at tt. wakeup bench:
       wake_us 3.6 to 3.7 us at tt, 6.1 to 6.4 us at ss_cold, 3.5 us at
       ff_hot.
   * - R2
     - Code-32 frequency at ss_cold and ff_hot lies outside what a 1% step
       DAC can reach, because the CTAT current follows the nfet corner.
     - high
     - The CTAT gate sits a fixed overdrive above a replica nfet's gate.
       Not closed: ICTAT still moves -10% and +14% at 27 C across the
       corners (ctat study bench), and the PTAT current -12% and +17%.
     - trim bench: ss_cold ends at FREQ 63 with 0.816 MHz and ff_hot at
       FREQ 0 with 1.074 MHz. Listed in signoff/pending.
   * - R3
     - A 1:1 PTAT to CTAT split leaves the sum at about +1000 ppm/K.
     - high
     - The split was set from simulated slopes: 12 PTAT output units and a
       VTAP of 0.23 V. The first split left the slope at -4.6% (Digwake
       design failures, section 5).
     - trim bench at tt: TRIM 21, drift -1.60% to +0.04%.
   * - R4
     - Regular-threshold inverters on a 1.2 V rail give the ring a minimum
       period near 27 C, so both ends of the range run slow.
     - high
     - lvt inverters and starving devices, 5 um wide. The MIM is then about
       two thirds of each node's capacitance, short of four fifths, which
       stands as an open item.
     - ring study bench, 26 temperatures at each corner: no turning point;
       slopes -1870, -1190 and -2610 ppm/K at tt, ss_cold, ff_hot.
   * - R5
     - The curvatures of the PTAT and CTAT currents bow the sum by 1.8% or
       more.
     - high
     - Split chosen with the curvature in view. ICTAT bows -3.8% and the
       ring +1.3% at tt.
     - trim bench at tt: the held-code curve peaks near 50 C and bows by
       about 1.6%, inside the 3% row but outside the 1% stretch row.
   * - R6
     - Nothing resets the gate or the shifter latch during a supply ramp,
       so a register that powers up set passes a CLK pulse before EN.
     - high
     - A supply-threshold power-on reset in the shifter clears the gate's
       registers and holds CLKR low. The gate has no kit clock-gate cell.
       The reset's threshold spread and its re-arm at -40 C are open items.
     - wakeup bench with the registers and shifter latch starting at 1:
       runt_count 0 at every corner, counting any CLK pulse before EN.
   * - R7
     - DAC unit mismatch at 70 um2 fails the 1% step at the 15 to 16 carry
       with 20 to 50% probability.
     - medium
     - Units of 10 by 20 um (200 um2), B = 120.
     - dac bench with 10 fixed-seed samples at tt: worst step 0.91%.
       Not run at ss_cold.
   * - R8
     - At ss_cold and 1.62 V the OTA tail and the ring's PMOS bias diode
       lose their drain margin.
     - medium
     - lvt input pair and ring PMOS devices. Drain margins of 135 mV or more
       at ss_cold.
     - regulator_line bench at ss_cold, run before the VTAP string was
       split from the feedback divider: rail within -3.6 and +2.8 mV.
       regulator_loop bench: phase margin 56.1 deg or more.
   * - R9
     - Trim searches in several benches overrun the 30 minute CI budget.
     - medium
     - Searches interpolate (at most 12 runs) and only the trim bench
       sweeps temperature and supply. Not met: the sign-off run took 53 and
       63 minutes on 8 cores, dominated by the trim bench.
     - timed runs of .ci/run, recorded in the README.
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
     - startup bench, RUN low for 1 us: ptat_restart_us 1.29 us and
       iosc_restart_us 5.17 us at tt (signoff sim, 2026-12-22). wakeup
       bench, second wake-up 2 us after EN falls and third after 30 us:
       worst wake_us, duty_pct and runt_count as above at every corner.
