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
     - The split was set from simulated slopes: IPTAT from 30 fixed units
       and TRIM groups of 16, 8, 4, 2 and 1 units, and ICTAT from a device
       held one threshold above a resistor string tap on the rail, so TRIM
       moves IPTAT alone. The first split left the slope at -4.6% (Digwake
       design failures, section 5).
     - trim bench at tt in the sign-off run of commit 1a4d921: TRIM 15,
       FREQ 27, drift -0.12% to +0.05%.
   * - R4
     - Regular-threshold inverters on a 1.2 V rail give the ring a minimum
       period near 27 C, so both ends of the range run slow.
     - high
     - lvt inverters and starving devices, and a 7 by 7 um MIM on each
       node. The MIM falls short of 85% of each node's capacitance, which
       stands in the pending list.
     - ring bench at the three corners in the sign-off run of commit
       1a4d921: ring_slope 1.42% at tt, ring_mim_share 74.8%, 78.5% and
       70.8% at tt, ss_cold and ff_hot.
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
     - Units of 10 by 20 um (200 um2), B = 101 since the ring changed
       (Digwake design failures, section 15).
     - dac bench with 10 fixed-seed samples at tt: worst step 0.972% at
       the 1 to 2 carry (signoff sim, 2026-12-23). Not run at ss_cold.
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


Review of the first whole circuit
=================================

The first whole circuit on the schematic was reviewed by reading its
schematics, netlists and benches and by simulations outside CI, and the
plan was revised. The table keeps each finding with the test or run that
covers it now. Figures are from the schematic; the runs are named in each
row, and "CI" means the sign-off run inside `.ci/run` whose date and
commit the README gives.

.. list-table:: Findings on the first whole circuit
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - V1
     - The ring's frequency per current follows the threshold corner and
       falls 20% from -40 to 85 C, because its swing moves with the
       inverter thresholds and its wide lvt PMOS leaks up to 2 uA at 85 C.
     - high
     - Inverters lvt 4/0.5 (NMOS) and 1/1 (PMOS), 7 by 7 um MIM, IOSC
       0.86 uA for 1 MHz. Frequency per current within -2.6 to 0% of tt at
       ss, ff, sf and fs with typical passives; slope +1.4% at tt; inverter
       leakage at most 1.8% of IOSC (fs, 85 C). The MIM share is 71 to 79%
       on the schematic and 64 to 72% on the extracted core (run E), short
       of 85%, and the slope still spreads over 12.4 points (Digwake design
       failures, sections 10 and 28).
     - ring bench at the three corners in CI (rows ring_slope,
       ring_leakage, ring_mim_share, ring_hold, ring_restart); sf and fs
       from a copied deck, once, outside CI.
   * - V2
     - The CTAT replica is fed from a copy of the trimmed PTAT current, so
       TRIM never moves the PTAT to CTAT ratio.
     - high
     - The replica sits in a res_high_po string of its own on VRAIL and
       carries the whole string current, so no TRIM-dependent current loads
       it. ICTAT moves 0.10% over TRIM 0 to 31 at every corner.
     - ctat bench at the three corners (signoff sim, outside CI).
   * - V3
     - Corners and mismatch samples cannot be trimmed: the slope at TRIM 16
       spreads over about +-7 points against a TRIM reach of 3.6 to 6.8
       points.
     - high
     - TRIM moves the PTAT share with a resistor group and an equal mirror
       group per bit, a reach of about +-7.5 points at 0.45 to 0.57 points
       a code. Every corner now finds a zero-slope code inside the range
       (TRIM 15, 28 and 5). Not closed for frequency: ss_cold and ff_hot end
       at FREQ 63 and 0 (Digwake design failures, section 11). At the
       crossings ss_rc_low and ff_rc_high the trim ends at TRIM 31 and 0,
       and 19 of 20 fresh seeds trimmed (doc/crossings.rst and
       doc/fresh_seeds.rst).
     - trim bench at every corner and mismatch sample in CI.
   * - V4
     - Diode and base at L=4 and units at L=20, so the slope was said to
       depend on the held FREQ code.
     - medium
     - Not changed. With the base at L=20 the span about code 32 differed
       by 2.1 and 2.4 points between -40 and 85 C, against 0.4 and 0.8 with
       the base at L=4 (dac bench at tt, first ring, outside CI), because
       the ring's frequency is not proportional to its current. The test is
       not rerun on the present ring.
     - dac bench with --at temp=-40,85 at tt, signoff sim, 2026-12-23.
   * - V5
     - The sign-off runs at reltol 1e-4 because the gate's registers
       flipped at the default; the cause was not separated from numerics.
     - medium
     - CLKR now reaches the clock pins in 0.3 to 0.8 ns with no extra
       transition (shifter bench). At the default reltol the ring's period
       itself moved by 0.32% (Digwake design failures, section 8), so every
       simulation keeps 1e-4, and the figures were not compared further.
     - shifter bench at the three corners; one trim point at both
       tolerances, outside CI.
   * - V6
     - The pass device sat at the triode edge at ss_cold and 1.62 V.
     - medium
     - Pass pfet 2.5/2, lvt input pair 0.6/20, mirror load of L=10
       devices, 1.8 pF rail and 0.1 pF Miller capacitor, so the loop
       crosses at 0.27 to 0.53 MHz and the rail follows a wake-up. The
       unused VTAP string is gone. Rail within -3.5 to +3.4 mV over 1.62 to
       1.98 V at 3 uA at every corner before the resize; with no load at
       ff_hot +12.6 mV, a load the macro never presents (Digwake design
       failures, sections 14 and 18).
     - regulator_loop at the three corners in CI (row
       regulator_phase_margin); regulator_line at the three corners,
       signoff sim, outside CI.
   * - V7
     - The PTAT start-up fires once per RUN; the POR releases between 1.0
       and 1.69 V and does not re-arm at -40 C.
     - medium
     - The start-up now re-arms whenever the loop current is low with RUN
       high: a 0.8 V dip for 10 us restarts IPTAT in 0.9 to 1.4 us. The
       POR compares a divided VDD with VREF and latches, and a supply sense
       clears it in a dip: release at 1.39 to 1.43 V on a 10 us ramp and
       1.42 V at -40 C, re-armed in every dip. A reset in a high phase
       lets it finish: the gate clears its release while CLKR is low, and a
       delayed copy of PORB ends a high phase that the stalled shifter
       holds. No runt in the dip, and the clock back 5.60, 9.88 and 3.68 us
       after it at tt, ss_cold and ff_hot (Digwake design failures,
       sections 16 and 20).
     - startup bench (ptat_dip_recover_us) and supply_dip bench (rows
       dip_reset_release, dip_reset_rearm, dip_runts, dip_recovery) at the
       three corners in CI; shifter bench at ff_hot, signoff sim,
       2026-12-23.
   * - V8
     - The dac bench fed the core from an ideal rail and ISUM.
     - low
     - The dac bench feeds the core from the macro's own ptat, ctat and
       regulator at TRIM 16.
     - dac bench at every corner and mismatch sample in CI.
   * - V9
     - CI took 7.7 CPU-hours; the wake-up bench repeated a trim search.
     - medium
     - Trim points start from the running operating point, with one
       point at each corner checked against a supply ramp; the wake-up
       bench wakes at the slowest and fastest code pairs with no search;
       the main job runs tt alone and prints each point. Sessions keep only
       the measured vectors, and the dac bench sizes each code's window
       and reads two periods a code. Parallel units of the PTAT and CTAT
       cells are one kit device each. Not closed: runs E and F, with the
       extracted core, took 3.96 and 3.63 CPU-hours.
     - .ci/run timed with /usr/bin/time (README, section 6).
   * - V10
     - With EN falling while CLK is low, one more whole CLK pulse came out
       after EN fell.
     - medium
     - The release is a latch transparent while CLKR is low, so EN low
       clears it at once during a low phase.
     - wakeup bench at the three corners in CI: late_edge_count 0 over
       three phases of EN's fall, CLKR-to-CLK delay 0.43 to 1.04 ns.
   * - V11
     - The first released period was 10.7% short, because IOSC was still
       settling at the release.
     - medium
     - The faster rail brings IOSC up with the bias; the first released
       period was within -2.41 to +2.78% at the three corners (wakeup
       bench, signoff sim, 2026-12-23). The DAC line itself still settles
       in about 9 us at tt (startup bench, iosc_settle_us).
     - wakeup bench, first_period_pct, at the three corners in CI (row
       first_period): -2.09 to +2.94% in run G on the extracted core at
       the extreme code pairs; 3.05 and 3.17% at ss_cold with EN at the
       end of a 1 us and a 0.2 us ramp (missed).
   * - V12
     - The schematics were grids with a label on every pin, and a missing
       brace silently renamed a net.
     - medium
     - ptat, ctat, regulator, ring and shifter are redrawn with wires. The
       netlister refuses an xschem error, a record inside an unclosed
       brace and any automatically named net.
     - make check: broken copies of ring.sch are refused.
   * - V13
     - EN at the end of a 1 us supply ramp: wake-up 10.14 us at ss_cold.
     - medium
     - RUN-low pfets precharge the PTAT kick and OTA mirror nodes (Digwake
       design failures, section 31).
     - wakeup bench in CI: 8.08 and 8.42 us, run G.

Review of the revised plan
==========================

.. list-table:: Findings on the revised plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - P1
     - Diode, base and units all at L=20 would make the DAC's gate line
       about 270 pF and its settling about 10 us.
     - high
     - The diode and base stay at L=4 (see V4), so the line keeps about
       20,000 um2 of gate. The line's settling is part of V11.
     - startup bench, iosc_settle_us, at the three corners in CI.
   * - P2
     - With a fixed-overdrive CTAT current the sum bows about 2%, over the
       1.5% allowance, and VTAP moves under the replica's current.
     - high
     - The replica carries the whole string current, so the tap is stiff
       by construction. ICTAT slopes -22% and bows -2.2%; at TRIM 16 the
       sum bows -1.3%, against the ring's +1.4 to +1.9%, and the whole
       circuit bows +0.04% at tt and -0.42% at ff_hot at TRIM 16 and FREQ
       32.
     - ctat bench; trim bench drift_pct at every corner in CI.
   * - P3
     - No gate of flip-flops alone meets "no CLK edge after EN falls";
       the rule needs an aperture.
     - medium
     - Release latch transparent while CLKR is low; a late edge is one
       that starts more than 2 ns after EN falls.
     - wakeup bench, late_edge_count, at the three corners in CI. The
       gate bench that disables on both sides of the aperture in Icarus
       is not built yet.
   * - P4
     - The spread row and the TRIM side-effect row contradicted each
       other.
     - medium
     - The spread is judged on each corner's own codes. Both codes inside
       3 to 28 and 3 to 60 are met for TRIM (17, 30, 7) but not for FREQ
       at ss_cold (63) and ff_hot (0) in sign-off run E, on the extracted
       core. A TRIM steered between equal PTAT and CTAT units was tried on
       the schematic core and not taken (Digwake design failures, section
       29).
     - trim bench at every corner in CI, and at the crossings with make
       crossings, outside CI: FREQ 40 and 18 at ss_rc_low and ff_rc_high.
   * - P5
     - The trim bench alone would take 2.7 to 4.4 CPU-hours.
     - medium
     - A trim point from the running operating point with a 5.5 us settle,
       three measured periods and a 50 ns maximum step costs about 50 s of
       CPU on the schematic; one point at each corner is compared with a
       point settled for 30 us after a supply ramp, and a point whose
       period still moves is run again from a ramp (Digwake design
       failures, sections 12 and 17). In sign-off run E, on the extracted
       core, a point cost about 51 s, and about 47 s in run F.
     - trim bench, start_check_pct, at each corner in CI (row
       trim_start): -0.0204, -0.036 and -0.0023% in run E, missed at tt
       and ss_cold (section 27). The run as a whole took 3.96 CPU-hours,
       over budget.
