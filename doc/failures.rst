===============================
Digwake design failures
===============================

Each entry gives what failed in simulation, the cause that was found, and the
fix that was taken. Entries are in the order they were met.

1. Wake-up counter miscounted
=============================

Failure
   The first gate used a three-bit binary counter on the rising edge of
   CLKR. In the macro, transistor-level runs counted 3 to 6 and never
   released CLK.

Cause
   With every register on the same edge, each register samples data that
   another register launched on that edge, so the hold margin is one
   clock-to-output delay. The solver stepped 0.4 to 0.8 ns across the clock
   edge and resolved that race wrongly. A run with a 20 ps step counted
   correctly but took six minutes for 10 us.

Fix
   The count is a thermometer chain whose stages alternate between rising
   and falling edges, so every register samples data launched half a period
   earlier.

2. Gate registers corrupted in the macro
========================================

Failure
   In the whole macro at 85 C the chain lost its ones, the release toggled,
   and the gate drew 20 to 90 uA during CLKR high phases, which raised the
   active current by up to 28 uA. The gate alone, driven by an ideal clock,
   drew 0.5 nA.

Cause
   The solver stepped about 7 ns across the CLKR edge that the shifter
   makes, so the registers' internal transfers were not resolved. Ideal
   sources place breakpoints at their corners and hid the problem.

Fix
   Every simulation runs with trtol=1, which brings the step at the edge to
   about 50 ps.

Failure, again
   With trtol=1 the wake-up bench at tt still showed the release register
   and chain stages flipping while CLKR stood still, one to three times in
   each wake-up, which cut released pulses short.

Cause
   The flips went away with a tighter relative tolerance and not with a
   smaller step: a maximum step of 5 ns still gave three flips, while
   reltol=1e-4 gave none. The solver's convergence tolerance at the default
   of 1e-3 is loose enough for the kit registers' weakly held storage
   nodes to be settled in their other state.

Fix
   reltol=1e-4 for every simulation. The 103 us wake-up transient then ran
   with no flip, and took 4.9 minutes against 3.0.

3. DAC steps wrong at the large carries
=======================================

Failure
   Stepping FREQ in one transient gave steps of -2.5 to +2.2% at the
   carries, where the DC current steps were 0.5 to 0.9%.

Cause
   Two things. Trapezoidal integration made the nA branch currents ring by
   up to 9%. A group that was switched off let its drain node float to
   VDD, and switching it on kicked the shared gate line, which recovered
   over about 20 us.

Fix
   Gear integration for every simulation. Each group is steered between
   IOSC and a dump diode that copies the ring's input device, so an idle
   group's drain sits near IOSC. After a code change IOSC now settles in
   under 4 us.

4. Replica current moved the rail
=================================

Failure
   The CTAT replica returns about 0.21 uA into VTAP. With VTAP tapped from
   the feedback divider, that current pulled VRAIL down by 170 mV and made
   the rail follow the PTAT current.

Cause
   Any current injected below the feedback tap changes the current in the
   upper leg, so the loop holds the tap but not the rail.

Fix
   VTAP comes from a second res_high_po string of its own on VRAIL. The
   replica current now moves VTAP only, which the CTAT bias already allows
   for.

5. Temperature slope out of the TRIM range
==========================================

Failure
   With 1.24 uA of PTAT and 0.88 uA of CTAT current the macro's frequency
   fell 4.6% from -40 to 85 C at TRIM 16, and still 1.9% at TRIM 0.

Cause
   The ring alone falls by about 1870 ppm/K at fixed current, more than the
   plan's split allowed for, so the sum needs a larger PTAT share.

Fix
   The PTAT output was doubled to 12 units and VTAP lowered from 0.31 V to
   0.23 V, which cuts the CTAT overdrive and with it the CTAT share.

6. Power-on reset released early or never
=========================================

Failure
   The first power-on reset released at 0.80 V on a 1 ms ramp at tt, never
   at ss and -40 C, and drew 134 nA at ff_hot.

Cause
   Its comparator had no nA-level reference for its pull-up.

Fix
   Two diode stacks of different temperature slope are compared, and both
   are cut once PORB is released. The reset now draws 5 nA at ff_hot and
   releases correctly at tt. The spread of its threshold over corners and
   its re-arm at -40 C are still open.

7. Long narrow nfet has no model at ss
======================================

Failure
   An nfet_01v8 of W=0.42 and L=20 gave a singular matrix at the ss corner
   even at 0 V.

Fix
   Long narrow devices use L=8 and are stacked where more length is needed.

8. Ring period moved with the solver tolerance
==============================================

Failure
   The same trim point at tt (TRIM 21, FREQ 54, started from the running
   operating point) gave a settled period of 1000.0 ns at reltol=1e-4 and
   1003.2 ns at the default reltol of 1e-3, a difference of 0.32%, where
   0.05% was the aim for running the sign-off at the default.

Cause
   Not isolated further. The period at 1e-3 was long from the first period
   on, while the rail and the supply current agreed within 0.1%, so the
   error lies in the integration of the ring itself and not in a flip of
   the gate's registers.

Fix
   None at the solver: every simulation keeps reltol=1e-4, which cost 67 s
   against 43 s for that 12 us run. The trim points are cut in length
   instead, by starting from the running operating point.

9. Ring ran with RUN low at -40 C
=================================

Failure
   With the ring redrawn for a larger MIM share and smaller inverters, the
   ring bench raised RUN after the rail and found the ring already running
   at -40 C.

Cause
   The hold device, a pfet_01v8 of W=0.42 and L=1 that pulls the first node
   to VRAIL while RUN is low, was weaker than the starved NMOS at IOSC at
   -40 C, so the held node never reached the rail.

Fix
   The hold device is a pfet_01v8_lvt of W=1 and L=0.35. With RUN high its
   gate sits 0.6 V above VRAIL, so it stays off. hold_swing_mv is 0 and the
   restart takes 0.9 to 1.2 us at every corner (ring bench).

10. Ring slope spread over the corners
======================================

Failure
   At fixed IOSC the ring's end-to-end slope is +1.4% at tt but +8.0% at
   ss_cold and -4.4% at ff_hot, a spread of 12.4 points, and it bows by 1.4
   to 1.9% (ring bench, schematic).

Cause
   The slope follows the NMOS corner alone: ss matches sf and ff matches fs.
   About 40 five-corner sizing runs (inverter widths and lengths, regular
   and lvt devices, source sizes and position, MIM of 7 to 10 um with IOSC
   of 0.8 to 1.4 uA) left about 12 points and a 1.4 to 2.0% bow in every
   variant. The mechanism was not isolated.

Fix
   None in the ring. The whole circuit absorbs it: at TRIM 16 and FREQ 32
   its slope is -0.5% at tt and -6.0% at ff_hot, and the trim finds TRIM 15,
   28 and 5 at tt, ss_cold and ff_hot, each with a drift within 0.35%. The
   price is frequency, below.

11. Corners out of the DAC's reach
==================================

Failure
   After each corner's own trim, ss_cold ends at TRIM 28 and FREQ 63 with
   0.821 MHz and ff_hot at TRIM 5 and FREQ 0 with 1.197 MHz (trim bench,
   schematic, signoff sim on 2026-12-23).

Cause
   At TRIM 16 and FREQ 32 the frequency is 0.76 to 0.78 MHz at ss_cold and
   1.28 MHz at ff_hot against 1.01 MHz at tt: ISUM moves -12% and +15% with
   the corner, and the ring's frequency per current -13% and +12% with the
   MIM and threshold corners. The TRIM that restores each corner's slope
   then moves the frequency another -9% and +15%, because a code changes the
   PTAT current at 27 C. The DAC spans -21% to +20% about code 32.

Fix
   Not closed. A TRIM that moves current between the PTAT and CTAT outputs
   at equal 27 C unit currents would remove the second term; with it the
   corners would still need about -6% and +2% beyond the DAC, so the ISUM
   corner spread must shrink as well.

12. Settled trim points at the slow corner
==========================================

Failure
   At ss_cold the trim point started from the running operating point read
   0.144% low against the same point settled for 30 us after a supply ramp
   (TRIM 28, FREQ 63, 27 C, 1.8 V), where the check allows 0.02% (trim
   bench, signoff sim at ss_cold, 2026-12-23). At 12 us after EN the ramp
   point itself had read 2.4% low.

Cause
   The operating point holds the ring still, so the rail carries almost
   none of the ring's current. When the ring starts, the mean of VRAIL
   falls about 3 mV and recovers with a time constant near 2.9 us at
   ss_cold. The CTAT string hangs on VRAIL, so ISUM follows the rail, and
   the period measured from 3.5 us on is 0.2% long, settling to within
   0.01% only after about 15 us (one 24 us run of the held point, periods
   and per-period means of VRAIL and ISUM, outside CI).

Fix
   The ramp point now settles for 30 us. The settled point's 3.5 us is not
   enough at ss_cold; a faster rail after a load step is the fix, since a
   longer settle at every point would nearly double the trim bench's CPU
   time. See the trim_start row in signoff/pending.

13. Wake-up windows too short at the slowest codes
==================================================

Failure
   With the new TRIM range the slowest code pair (TRIM 31, FREQ 0) runs
   near 0.67 MHz at tt and slower at ss_cold, and the 16 us awake windows
   held too few released periods: the wakeup bench stopped with an error.

Fix
   The slow pair wakes once with a 30 us window; the fast pair keeps the
   three wake-ups and the forced-register run.

14. Slow wake-up at the slow corner
===================================

Failure
   At ss_cold the macro woke in 17.4 us at the slowest code pair and in
   10.8 to 11.0 us at the fastest, and the first released period was 1.3 to
   4.6% long (wakeup bench, schematic, signoff sim on 2026-12-23). The
   startup bench read IOSC settled 14.4 to 15.0 us after RUN, and IOSC
   after the re-enable never settled inside its window.

Cause
   The rail sets the pace. While RUN is low the pass gate sits at VDD, and
   after RUN rises the OTA pulls it down with its 0.2 uA tail through the
   Miller capacitor, so the pass device conducts only about 1.5 us later.
   At ss_cold and 1.62 V the pass device then gives 4 to 5 uA at the OTA's
   lowest output of about 0.25 V, and the ring, the CTAT string and the
   two divider strings take 2.5 to 3 uA of it, so the 10 pF rail climbs at
   about 0.2 V/us. The loop crosses unity near 110 kHz and closes the last
   few percent over several microseconds more. ICTAT follows the rail
   through the CTAT string, about 4.5% for each 1% of rail, so IOSC
   settles with the rail and the first CLKR edge came 7.4 us after EN at
   the slowest pair. A larger pass device is no remedy, because at ff_hot
   and 1.98 V with no load the gate already sits at the OTA's ceiling of
   0.92 V with the rail 12.6 mV high (regulator_line bench, same date).

Fix
   The rail capacitor is now 1.8 pF and the Miller capacitor 0.1 pF, the
   OTA's mirror devices are L=10, and the VTAP string, which the CTAT
   branch no longer used, is gone with its port. The slowest pair wakes in
   9.57 us at ss_cold, 4.54 us at ff_hot and 6.11 us at tt. The first
   released periods of all wake-ups are within 0.48 to 2.78% at ss_cold,
   -2.41 to -1.64% at ff_hot and -0.29 to 1.56% at tt (wakeup bench,
   schematic, signoff sim on 2026-12-23). Section 18 gives the steps on the
   way.

   A start-up branch was tried first in trial decks of the whole macro. One
   that pulls the pass gate down and charges the rail through an nfet
   follower while VRAIL is below an nfet threshold woke the slowest pair at
   ss_cold in 8.4 us, but overshot the rail to 1.3 V at tt and 1.6 V at
   ff_hot, where the first released period came 2.9% and 6.7% short.

15. DAC span short with the new ring
====================================

Failure
   With a base of B = 120 units the dac bench gave -19.5% and +18.3% about
   FREQ 32 at tt, where both span rows ask for 20%, and ss_cold missed as
   well (schematic, 2026-12-23).

Cause
   The new ring's frequency grows less than in proportion to its current.
   From the span figures it follows IOSC to the power of about 0.9 at tt,
   0.88 at ss_cold and 0.95 at ff_hot, so the 31 units above FREQ 32 were
   too small a share of 152. A smaller base widens the span but raises the
   first carry more steeply, and the first carry is largest at ff_hot while
   the span is least at ss_cold, so the base has a window of a few units.
   With B = 104 the span above FREQ 32 was still +19.8% at ss_cold, and with
   B = 102 the first carry was 0.96% at ff_hot (dac bench, schematic,
   2026-12-23).

Fix
   B = 101 units. The summing diode shrinks to 483.6 units and the detector
   with it, so that IOSC at FREQ 32 stays 0.275 of ISUM and the detector
   still carries 0.44 of it. The span about FREQ 32 is -22.2% and +20.7% at
   tt, -21.9% and +20.2% at ss_cold and -23.2% and +21.9% at ff_hot, and the
   largest carry is 0.92%, 0.91% and 0.97% (dac bench, schematic,
   2026-12-23).

Failure, again
   With B = 102 the dac bench at ss_cold found no fifth rise at FREQ 0, and
   all three rows went unmeasured.

Cause
   FREQ 0 at ss_cold runs near 0.59 MHz. The first counted rise may come up
   to one period after 3 us, and four more periods then end after the 11 us
   window.

Fix
   The window is 13 us, which holds any frequency above 0.5 MHz.

16. Power-on reset outside its window and never re-armed
========================================================

Failure
   The reset released at 1.544 V at tt, 1.62 V at ss_cold, 1.505 V at
   ff_hot and 1.67 V at -40 C on a 10 us ramp, and it never fell during a
   dip of VDD to 0.8 V (supply_dip and shifter benches, schematic,
   2026-12-23). Tuning its threshold devices had not closed the window.

Cause
   The threshold was one device's threshold voltage against a diode stack,
   so it moved with the process corner and with temperature. After release
   nothing in the reset watched the supply.

Fix
   The release comes from a comparator of VDD times 5/14 against VREF,
   which sets a latch and is switched off with its 1.3 MOhm divider once
   PORB is high. A supply sense clears the latch: a pfet from VDD with its
   gate at VREF holds SENSE up against an lvt sink at VREF, and lets go
   when VDD - VREF falls under the pfet's threshold, between 1.0 and
   1.35 V over the corners.

Failure, again
   At ss_cold the sense took about 4 us to fall after the dip, so PORB
   was still high 1 us into it.

Cause
   When the supply fell, SENSE stayed near 1 V, above the dipped VDD, since
   the pfet only pulls it down to a threshold above VREF. The sink, sized
   for 10 nA at ff_hot, carries 0.7 nA at ss_cold.

Fix
   The sink's foot returns to ground through 370 kOhm and hangs on a
   16 by 16 um MIM from VDD. A falling supply pulls the foot about 0.2 V
   under ground for a few tenths of a microsecond, which speeds the sink
   more than tenfold when it is needed and costs nothing at rest.

Failure, again
   At ff_hot the latch stopped halfway, with LATCH and LATCHB near 0.6 V
   and PORB low at 1.98 V.

Cause
   LATCH itself switched the comparator off, so a half-set latch took away
   its own set drive.

Fix
   The comparator sets the latch through an inverter and a pfet, and PORB,
   three stages later, switches the comparator off.

Failure, again
   At ff_hot PORB rose above VDD/2 while VDD was still under 0.1 V, so the
   bench read a release at 0.09 V.

Cause
   Below every threshold the ramp coupled PORB up through the capacitance
   of its pull-ups and of the reset inputs, and no device was strong enough
   to hold it.

Fix
   A 6 by 6 um MIM from PORB to VSS, pull-ups of L=0.5 and a wider sense
   pull-down hold PORB near a tenth of VDD until the sense takes over near
   0.5 V.

Failure, again
   With that output stage the supply dip bench counted one runt at tt, and
   at ss_cold the clock came back 14.1 us after the supply, against 8.9 us
   and 7.8 us with the earlier stage (supply_dip bench, schematic,
   2026-12-23).

Cause
   At tt the sense trips near 0.94 V on the falling supply, 110 ns after a
   CLKR rising edge, and the cleared gate cuts that high phase. Whether a
   high phase is under way when the reset lands depends on the clock's
   phase at the dip, which moves by tens of nanoseconds with the solver's
   steps; the earlier stage missed the edge by that much. The later
   recovery at ss_cold was not explained.

Fix
   Not closed here. Section 20 gives the fix that was taken.

17. Settled trim points that never settled
==========================================

Failure
   In the sign-off run of 2026-12-23 (CI, commit fa95375) mismatch sample 2
   at tt read -13.8% of drift at 0 C and -9.1% of supply sensitivity at
   -40 C and 1.98 V, where its neighbours were within 0.2% and 0.7%.

Cause
   Both points started from a DC operating point in which the rail sat at
   0.97 V and the bias below its working current: the operating point of
   the self-biased loops is not unique. The ring's first period was 1.43 us
   and the periods shortened for about 10 us before they settled at
   1.0017 us, so the window measured the start-up (one 20 us run of the 0 C
   point from the sample's deck, outside CI).

Fix
   The trim bench compares the later half of each window's periods with
   the earlier half, and a point whose period moved more than 0.5% is run
   again from a supply ramp. The 0 C point of sample 2 then read 0.998 MHz,
   in line with its neighbours (same deck, outside CI). In the sign-off run
   of commit 1a4d921 a settled point at ff_hot (85 C, TRIM 4, FREQ 0) gave
   no clock at all, and the trim bench stopped there. Such a point now runs
   from a ramp as well; the trim bench at ff_hot then read 1.1830 MHz for
   it and 1.1835 MHz at 27 C (signoff sim at ff_hot, commit d4260bf).

18. Rail overshoot and slow gate on the smaller rail
====================================================

Failure
   With the rail capacitor cut to 2.5 pF, the Miller capacitor to 0.13 pF
   and the VTAP string removed, the slowest pair still woke in 10.5 us at
   ss_cold. At ff_hot the rail peaked near 1.37 V about 1 us after RUN, and
   the first released period of the slowest pair came 5.2% short. At ss_cold
   the fastest pair's first period was 3.4% long (trial decks of the whole
   macro, schematic, 2026-12-23).

Cause
   At ss_cold the pass gate stays near 0.3 V while the rail climbs, though
   the OTA holds it at 0.06 V in DC with the rail at 1.0 V. Once the rail is
   within about 0.2 V of its level the input pair is only partly steered,
   so the OTA pulls the gate down with a small part of its 0.2 uA tail, and
   the rising rail lifts the gate through the Miller capacitor. The pass
   device then gives a fraction of its current. At ff_hot the pass device
   brings the rail up faster than the loop follows, and with the no-load
   phase margin down to 52 deg at ss_cold the loop recovered slowly.

Fix
   The mirror devices are L=10 instead of L=20, which raised the no-load
   phase margin to 60 deg and brought the ff_hot first period to -2.1%. The
   rail capacitor is 1.8 pF and the Miller capacitor 0.1 pF, so the loop
   crosses at 0.27 to 0.53 MHz with 53.6 deg or more of margin
   (regulator_loop bench, three corners, 2026-12-23) and the ss_cold wake-up
   is 9.57 us. A 0.6 uA tail with a 0.24 pF Miller capacitor was tried and
   slowed the ss_cold wake-up to 11.7 us, since the larger capacitor holds
   the gate up harder.

19. Supply dip bench without figures or with a false release
============================================================

Failure
   At ss_cold the supply dip bench stopped with "a measure found nothing",
   though every measure in its log had found a value. At ff_hot it read a
   release of the power-on reset at 2e-6 V (supply_dip bench, schematic,
   2026-12-23).

Cause
   Both were faults of the bench. The rising and falling edges of CLK were
   counted as the mean of a comparison vector times its length. The ss_cold
   run ends in a high phase of CLK, so there is one rise more than falls,
   and the rise count came out 1.8e-15 above 13, which the check read as
   two more. At ff_hot PORB stood at 0.76 of VDD at the first step of the
   ramp, with VDD at 1.2 uV, and fell below VDD/2 a few picoseconds later.
   No device conducts at such a supply, so the coupling was capacitive
   only, and PORB then stayed below a tenth of VDD up to its release at
   1.39 V. The bench took the first crossing of VDD/2 as the release.

Fix
   The counts are rounded to whole numbers, and the release is searched
   from VDD = 50 mV on. A PORB that is already above VDD/2 there counts as
   released at 50 mV, so an early release still fails the row. The bench
   read releases of 1.418, 1.432 and 1.393 V at tt, ss_cold and ff_hot,
   with the gate of section 20 (supply_dip bench, schematic, signoff sim,
   2026-12-23).

20. Runt as the reset falls in a dip
====================================

Failure
   The supply dip bench counted one runt at tt. The reset fell in the dip
   110 ns after a CLKR rising edge, and CLK fell with it (supply_dip bench,
   schematic, 2026-12-23).

Cause
   A falling PORB cut the high phase on three paths at once. It cleared the
   gate's release latch directly, it took RUN low through the gate, and it
   raised the shifter's HOLD, which pulls CLKR low. The supply sense trips
   at a moment set by the supply alone, so it can land anywhere in a
   period.

Fix
   PORB now clears the gate's counting chain only. The release latch takes
   the cleared chain while CLKR is low, and RUN is the release, or PORB
   with EN, so RUN stays high until a high phase under way has ended. HOLD
   is the NAND of RUN with PORB or PORBD, a copy of PORB delayed through
   1.6 MOhm and a 0.66 pF MIM. On a supply ramp PORB and PORBD are both
   low, so CLKR is held low from the start as before. In a dip the ring's
   swing on the collapsing rail can no longer flip the level shifter, and
   CLKR may then stay high. PORBD ends such a high phase. In one run of the
   bench deck with internal nodes saved (tt, outside CI) PORB fell 4 ns
   after a CLKR rising edge, the ring's output fell 1.16 us later without
   flipping the shifter, and CLK fell 1.88 us after its rise, when PORBD
   took CLKR low. The supply dip bench counts no runt at tt, ss_cold and
   ff_hot, and the clock is back 5.60, 9.88 and 3.68 us after VDD passes
   1.55 V (supply_dip bench, schematic, signoff sim, 2026-12-23).

   The backstop is slow at ss_cold. There PORB fell 0.80 us into a high
   phase that the stalled shifter held, and CLK stayed high for 5.66 us.
   At 0.8 V and -40 C the two series pfets of HOLD's pull-up are so weak
   that HOLD rose only with PORBD at 0.09 V, 3.6 us after PORB fell, and
   the gate's AND took another 0.9 us to bring CLK down (same kind of run
   at ss_cold, outside CI). That pulse is whole, but a faster backstop
   would need a HOLD stage sized for the dipped supply.

21. Drawn core refused by the kit's rules
=========================================

Failure
   The first layout of the core broke four kinds of rule: metal3 pads of
   the MIM terminals sat 0.35 um from the bottom plates, where other metal3
   must keep 1.2 um and the MIM top plate 1.34 um, the pfets of the DAC
   array and of the 37.2 um mirror units lay more than 15 um from any well
   tap, and short terminal drops left metal2 notches between their via
   pads (signoff run of core.toml, drc, 2026-12-23).

Cause
   The MIM pads were placed by the spacing of plain metal3, and the
   latch-up distance was not checked inside a ring that only surrounds the
   whole group. The drops were narrower than the via pads they join.

Fix
   The MIM plates come down on metal4 to pads 1.45 um below the bottom
   plate, with 1.4 um between neighbouring MIMs. Tap lines run across the
   VDD well in every channel and between the mirror units, and every drop
   is as wide as its via pads.

22. Mirror row one diode pair short
===================================

Failure
   LVS found 24 diode units and 12 base units in the layout against 26 and
   10 in the schematic (signoff run of core.toml, lvs, 2026-12-23).

Cause
   The mirror row's half pattern placed a base unit at every third place,
   six in each half.

Fix
   Each half holds five base units at places 3, 6, 9, 12 and 15 from the
   row's end, and thirteen diode units.

23. Ring slowed by the coupling of its drawn tracks
===================================================

Failure
   On the first extracted core the dac bench at tt gave no figures: the
   first ring edge after 3 us came at 6.3 us, and code 0 never gave five
   rising edges in the 13 us window (dac bench, tt, extracted core,
   2026-12-23).

Cause
   Every trunk stood in one corridor right of the DAC array, so each stage
   node ran 220 um of metal3 in four channels beside the next stage's node.
   Neighbouring stage nodes coupled by 90 fF, as much as their 100 fF MIMs,
   and the inverting neighbours doubled its effect.

Fix
   Each trunk stands 3 um right of the rows it passes, the detector's
   reference chain has a row of its own so that the rows around the ring
   stay short, and the ring's channels have twice the track pitch.
   Neighbouring stage nodes now couple by 19 fF or less, and each stage
   node carries 54 to 67 fF of wiring in all.

Failure, again
   The ring still runs at 0.654 MHz at code 32 at tt, against 1.018 MHz on
   the schematic. At ss_cold it runs at 0.506 MHz at code 32, and codes 0
   to 15 give fewer than five rising edges in the 13 us window, so
   dac_steps has no figure there (signoff run of core.toml, dac bench,
   2026-12-23). The steps at tt and ff_hot still hold.

Cause
   The 54 to 67 fF of channel wiring on each stage node stands against the
   100 fF MIM and the 2 fF that the schematic estimates.

Fix
   Each stage stands under its own MIM. Its node comes down from the MIM
   plate on a metal4 riser that meets both drains on stacked vias, and one
   short metal3 track takes it to the next stage's gate line, which its
   nfet and pfet share. The stages stand in the order 3, 2, 4, 1, 5, so that
   no stage drives one more than two columns away. Each stage node now
   carries 13.2 to 18.4 fF in all, of which 5.6 fF belongs to the MIM cell
   itself (7.3 fF on the bottom plate of stage 1). The ring runs at
   0.913 MHz at code 32 at tt and 0.689 MHz at ss_cold, and dac_steps holds
   at all three corners (signoff run of core.toml, 2026-12-23).

24. Stacked vias of the ring's risers refused
=============================================

Failure
   The first risers with stacked vias on the inverter drains broke the
   metal4 enclosure of via3, the metal3 enclosure of via2 and the metal3
   minimum area, ten to fifty times each (signoff run of core.toml, drc,
   2026-12-23).

Cause
   The two drains of a stage stand 0.125 um either side of the riser's
   centre, so each via3 pad stuck out of the riser by its bare enclosure,
   and the metal3 between via2 and via3 was only as large as their pads.

Fix
   Each stack carries a metal3 pad of 0.4 by 0.7 um and a metal4 pad of
   0.4 by 0.4 um centred on its via.

25. Drain hold and short detector slowed the wake-up
=====================================================

Failure
   A DAC with each group's drain held near VDD while the boost slews the
   gate line, and an L=1 detector so that the boost lets go at the settled
   line, woke the slowest pair in 10.75 us at ss_cold against 9.85 us
   without them, 7.55 against 6.33 us at tt and 5.99 against 4.76 us at
   ff_hot. The fastest pair's first released period came 3.86 to 4.41%
   long at tt and 4.42 to 4.84% at ff_hot (wakeup bench at the three
   corners without samples, schematic, signoff sim, 2026-12-23, on the
   circuit of commit 1b0e16f with the two DAC changes).

Cause
   IOSC alone settled sooner, but at ss_cold the rail and ICTAT still
   arrive late, so IOSC reached 2% no sooner in the macro (startup bench,
   7.60 to 7.89 us against 7.62 to 7.79 us). The present boost lets go
   below the settled line, and the overshoot runs the ring fast in its
   first periods, so the gate's count of four edges ends early. With the
   change the first periods ran long and the count ended later.

Fix
   Not taken. The DAC keeps the L=4 detector without drain holds. A faster
   IOSC at ss_cold needs the rail and ICTAT settled before the boost ends.

26. Extracted core slower than its schematic
=============================================

Failure
   With the core extracted from its layout as the macro's leaf, the ring
   ran 10 to 11% slower than on the schematic, and tt trimmed at TRIM 16
   and FREQ 46 instead of TRIM 15 and FREQ 27 (trim bench, tt, extracted
   core, signoff sim, 2026-12-23).

Cause
   The drawn wiring is far above the schematic's estimates. Each stage node
   carries 13.2 to 18.4 fF against 2 fF, IOSC 211 fF against 22 fF, ISUM
   1.5 pF against 20 fF, and the DAC group lines 82 to 413 fF against
   5 fF. Only the stage nodes set the period, and their wiring adds about
   10% to the MIM and device capacitance of each node.

Fix
   The summing diode's 26 units narrow from 37.2 to 33.6 um (D = 436.8
   units), so that IOSC at FREQ 32 rises from 0.275 to 0.304 of ISUM, and
   the detector from 429 to 387.5 um, so that it still carries 0.44 of the
   diode's current. B and the binary groups are unchanged, so the steps
   and spans keep their relative sizes. The dac bench gave 1.000 MHz at
   FREQ 32 and TRIM 16, steps of 0.549 to 0.917%, and spans of -22.05% and
   +20.38% (dac bench, tt, extracted core, signoff sim, 2026-12-23). The
   trim bench found TRIM 17 and FREQ 34 with 1.0024 MHz, drift within
   -0.105 to +0.114% and supply sensitivity within -1.03 to +0.96% (trim
   bench, tt, extracted core, signoff sim, 2026-12-23). The core passes DRC
   and LVS and covers 99,621 um2.

27. Settled trim point short of the ramp on the extracted core
===============================================================

Failure
   The held-code point at 27 C read 1.002368 MHz from the running
   operating point and 1.002572 MHz from a supply ramp, so trim_start gave
   -0.0203% against its 0.02% bound (trim bench, tt, extracted core,
   signoff sim, 2026-12-23). At ss_cold it gave -0.040% (same bench at
   ss_cold).

Cause
   As in section 12, the ring starts from a still operating point, and the
   rail and ISUM then settle under its load. On the extracted core the
   settled point's frequency rises from 1.0015 MHz in its second period to
   1.00223 MHz at 6.5 us and 1.00257 MHz after 12 us, where it stays (one
   24 us run of the point from the trim bench's deck, outside CI). The
   window from 5.5 us reads the tail of that rise.

Fix
   Not closed. A window from 7.5 us would read about -0.009% and one from
   8.5 us about -0.004% at tt, at about 22% and 33% more CPU time for each
   trim point, and the slow corner settles more slowly still.

28. Ring hold and MIM share on the extracted core
==================================================

Failure
   The ring bench on the extracted core gave a held-node swing of
   48.1 mV at tt, 36.2 mV at ss_cold and 62.7 mV at ff_hot, where
   ring_hold allows 50 mV, and a MIM share of 68.0%, 71.9% and 63.8%,
   against 74.8%, 78.5% and 70.8% on the schematic (ring bench at the
   three corners, extracted core, signoff sim, 2026-12-23).

Cause
   The ring bench now feeds the core at ISUM, and RUN switches the DAC as
   well as the ring's hold device, so IOSC stops while RUN is low. Only
   OSC1 is then driven, and OSC3 drifts on leakage after the rail comes
   up. On the schematic the bench fed IOSC to the ring directly and kept
   it flowing through the hold. The share falls because the drawn wiring
   adds 13.2 to 18.4 fF to each node, where the schematic estimated 2 fF.

Fix
   Not closed. The macro's own hold, with IOSC stopped, is what the row now
   judges.

29. Attempt: TRIM steered between equal PTAT and CTAT units
============================================================

Failure
   freq_trimmed_corners is missed at ss_cold and ff_hot (sections 10, 11
   and 15).

Attempt
   The PTAT source resistor is fixed at 71 units, so the PTAT unit current
   and IREG no longer move with TRIM. The ctat cell takes VDD and TRIM: its
   fixed-overdrive device (one unit) feeds a PMOS diode of 4 units, whose
   one-unit copy drives an NMOS diode of 9 units. Its output units match
   the PTAT output unit (L=4, W=0.5, each with an lvt cascode), near
   27 nA at tt and 27 C. ISUM is 22 fixed PTAT units, 58 fixed CTAT units
   and groups of 16, 8, 4, 2 and 1 units, and a TRIM bit high moves its
   group from the PTAT output to the CTAT output. The string and the
   replica still carry no TRIM-dependent current, so the requirement on
   ICTAT over TRIM becomes one on the CTAT core current and on the 27 C
   sum (ctat bench). Quick decks of the whole macro at TRIM 16 and FREQ 32
   placed the split and the 27 C sum. The trim bench then gave the
   following (schematic, signoff sim, 2026-12-23).

   ========  ====  ====  ========  ============  ============  =========
   Corner    TRIM  FREQ  MHz       drift %       supply %      active uA
   ========  ====  ====  ========  ============  ============  =========
   tt        15    31    0.9991    -0.24..0.07   -1.44..1.11   9.91
   ss_cold   31    63    0.9462    -0.28..0.18   -1.75..1.43   8.99
   ff_hot    3     1     0.9974    -0.34..0.01   -1.00..0.63   11.13
   ========  ====  ====  ========  ============  ============  =========

   At tt the CTAT core draws 1.244 uA from VDD at 27 C, the same to
   0.001% over TRIM 0 to 31, and the 27 C sum moves 0.40% over the codes,
   because the CTAT unit is 1.5% above the PTAT unit. A code moves the
   sum's slope by 0.51 points, and TRIM reaches 15.8 points (ctat bench).
   regulator_phase_margin reads 56.7 to 72.1 degrees and ptat_startup 1.49
   to 1.50 us at tt, as before.

Why it fell short
   The TRIM term is gone. At ss_cold the frequency at FREQ 32 stays near
   0.78 MHz from TRIM 16 to TRIM 31 (0.754 and 0.784 MHz at -40 C), and the
   trimmed frequency rose from 0.8459 to 0.9462 MHz. ff_hot now trims
   inside the row, at 0.9974 MHz, but at FREQ 1 and TRIM 3, with no code
   to spare. What remains at ss_cold is the corner itself. The PTAT unit
   falls 12% with the resistor corner and the CTAT unit 12% with the nfet
   corner, and the ring gives 13% less frequency per current with
   the MIM corner, while the DAC adds at most about 20% above FREQ 32.
   ss_cold is still 4.4% short at FREQ 63. A share of ISUM that rises with
   the resistor or MIM corner is needed, since every source used here
   falls with both.

   The TRIM range does not hold the corners either. A code moves the
   end-to-end slope by 0.49 points at tt, 0.46 at ss_cold and 0.47 at
   ff_hot. At TRIM 16 the slope is -0.30% at tt, +6.84% at ss_cold and
   -6.07% at ff_hot, so ss_cold ends at TRIM 31 and ff_hot at TRIM 3 with
   tt at 15. A coarser step or a smaller spread of the ring's slope is
   needed to keep both ends inside 3 to 28.

   Three side effects were seen at tt. The supply figure grew from
   -0.95..0.89% to -1.44..1.11%, because the drain of the PMOS copy follows
   VDD while its diode does not. The active current rose from 8.68 to
   9.91 uA with the CTAT core and its two mirrors. trim_start reads
   -0.0262% against 0.02% (-0.0135% before), and -0.023% at ss_cold. Its
   cause was not looked into.

Not taken
   The circuit was built and measured on a branch and not merged, because
   ss_cold still misses the row, both corners end outside TRIM 3 to 28,
   trim_start is missed at two corners, and the CTAT output units add
   about 170 devices to every whole-circuit simulation. It is the first
   recorded attempt at freq_trimmed_corners. The next one needs a share of
   ISUM that rises with the resistor or MIM corner, together with this
   TRIM.

30. DAC span short at ss_cold on the extracted core
===================================================

Failure
   dac_span_high read 19.99% at ss_cold against 20% in sign-off run E, on
   the extracted core with the narrowed summing diode. It was 20.25% on
   the schematic core in run D, and 20.39% at tt and 21.55% at ff_hot in
   run E.

Cause
   Not isolated. The narrower diode raises IOSC by about a tenth at every
   code, and the ring's frequency grows less than in proportion to its
   current, least so at ss_cold (section 15), so the span above FREQ 32
   has less room there than on the schematic.

Fix
   None yet. A smaller base widens the span but raises the first carry,
   which reads 0.96% at ff_hot in run E, so the base has a window of a few
   units that must be found again on the extracted core.

31. Wake-up over 10 us at ss_cold with EN at the end of a fast ramp
===================================================================

Failure
   With EN rising as the supply ramp ends, at TRIM 30 and FREQ 63, the
   wakeup bench at ss_cold read 10.14 us after a 1 us ramp and 10.73 us
   after a 0.2 us ramp, against 10 us (signoff sim, extracted core). The
   bench's other runs raise EN 2 us after a 5 us ramp, and those had
   passed.

Cause
   Two nodes that are meant to be at VDD when RUN rises were still
   charging. The PTAT start-up's kick node is charged only through MSU,
   four series pfets of L=20 gated by ng, whose channels must charge
   before kick rises: after a 1 us ramp kick was near 0.1 V when EN rose,
   so the kick did not act and the PTAT started about 0.8 us late. In the
   regulator the OTA's mirror node MIRR reaches VDD in power-down only
   through the L=20 input pair and the tail, over microseconds; starting
   from near 0 V it left the OTA to slew the pass gate slowly, and the
   rail came up about 0.5 us later than with EN 2 us after the ramp.

Fix
   MSP (pfet, W=1 L=0.5, gate RUN) holds kick at VDD while RUN is low, and
   MOFFM (pfet, W=1 L=0.5, gate RUN) holds MIRR at VDD. Both are off while
   the macro runs, and the power-down current at ff_hot still reads 23.4
   to 44.9 nA (powerdown bench). With MSP alone the wakeup bench at
   ss_cold read 9.46 and 9.76 us; with both it reads 8.08 and 8.42 us,
   and three mismatch samples of the same two runs 7.66 to 8.43 us
   (signoff sim, outside CI).
   The first released period in those runs is 3.05 and 3.17% long
   (3.09 and 3.16% before the fix), outside the project's 3%. In a probe
   of the 1 us case outside the bench, the ring period, VRAIL and the
   DAC's gate line settle together with a time constant of about 1.8 us
   after the start, and the fix does not shorten it; first_period stays
   on the pending list.
