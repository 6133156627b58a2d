Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan, and
again later from the plan and specification alone. This table keeps each finding, what was done
about it and the run that covers it. Figures are at the corners of the specification, from the
runs named (``sim BENCH`` is ``signoff sim signoff/cedcap.toml BENCH``, and "CI" the CI run on a
clean clone that the README names). Runs since OTA2 was drawn simulate its extracted
netlist and the other blocks' schematics. Earlier runs were on the schematic alone.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - 1
     - OTA1's loop also closes through OTA2, the port and the core, with a feedback factor near 1
       when the port is driven through 10 kohm or by a current.
     - high
     - OTA1 compensated for unity feedback. C_sense is switched off the port in normal mode.
       That was not enough: with a current-driven port the OTA2 path resonated near 85 MHz. The
       port damping network of the third review closes it.
     - loop bench, see finding 9.
   * - 2
     - p-type followers at VMID have no headroom at slow.
     - high
     - n-type long-channel followers with their body on their source.
     - headroom bench (CI, extracted OTA2), with 40 mV across R in either sign: the followers
       run 26 to 35 mV under saturation by design (a bootstrapped cascode holds their VDS), and
       the smallest margin of any device in k's path is -92 mV at tt, -64 mV at slow and
       -181 mV at fast, so the rows stay open in signoff/pending (finding 13). The figures at
       every crossing are in doc/crossings.rst.
   * - 3
     - A reset of C_sense from a rail moves the shared VMID, which leaks through R into OUT
       multiplied by k.
     - high
     - R shorted by S_R in calibration, separate VRST buffer, REF on a matched 2 pF capacitor
       reset and released with OUT.
     - vmid bench, DAC at full scale so SENSE runs to each rail before each reset: VMID moves by
       at most 4.9 mV and VRST overshoots by 5.0 to 10.2% at the corners (CI) and 1.9 to 11.1%
       at the crossings, under the 15% row. X moves by up to 6.7 mV at
       release at fast, since in calibration it follows the divider through QUIET's bypass, which
       the VMID buffer's input disturbs (0.13 mV when X still followed VMID); with R shorted and
       the core held at zero volts that reaches neither R nor the core. VRST sits 31 to 44 mV off
       VMID at release while the full-scale DAC current flows into it, common to both comparator
       inputs.
   * - 4
     - A port pushed to a rail during calibration leaks through the open S_core into X.
     - high
     - S_core, and S_out as well, are T-switches with their middle on VMID while open.
     - sim cal ``--at pull=-1,0,1`` at tt: 7.2 nA after trim in all three, the same code.
       ``--at pull=-1,1`` at fast: 0.54 nA after trim with the port at either rail.
   * - 5
     - Minimum-length transmission gates are below threshold at mid-supply at slow.
     - medium
     - Switch devices of 0.5 um, sized for on-resistance at slow.
     - sw bench at slow: S_core 1.34 kohm (limit 2), S_reset 1.9 kohm (limit 5).
   * - 6
     - The trimmed-offset budget left out DAC DNL, the larger C_sense at slow and decision noise.
     - medium
     - DAC DNL target 0.3 LSB, R shorted in calibration, decision noise estimated.
     - dac bench DNL 0.01 to 0.04 LSB (nominal, no mismatch run). noise bench in calibration mode:
       20 pA/rtHz into the sense node at tt, so about 8 nA rms over the 32-cycle window, an
       estimate from .noise (ngspice's transient is noiseless). cal bench at slow over 30 samples
       in CI: 0.07 to 20.9 nA after trim, 1.3 to 1546 nA before.
   * - 7
     - S_short's leakage appears at the port multiplied by 1 + k.
     - medium
     - S_short small and long.
     - sw bench at fast: about 2 fS across S_short, 0.2 pS at the port. ac bench gport_us 0.66 at
       fast in CI.
   * - 8
     - The cal bench with a 10 kohm port needs about 90 us, so CI would run too long.
     - medium
     - Offsets read through a 1 kohm port source.
     - Run times in the README. The port needs about 11 us after the supply ramp to settle to
       a nA through 1 kohm at slow, because the vmid block's divider filter also pulls it, so
       RST is held for 13 us.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - 1
     - With 2 pF of driving stage, next stage and wiring on the port, the port pole falls below
       three times OTA1's GBW and the margin to about 30 deg.
     - high
     - The datasheet's maximum external port capacitance is 2 pF, applied in the loop bench with
       zero. gm2/C_port is about 39 MHz with 2 pF, under the 3 x 40 MHz that the plan asks, so
       the port needs a damping network (third review).
     - loop bench 2 pF cases, see finding 9. The 2 pF case with a current-driven port is the
       worst case at every corner.
   * - 2
     - A fixed half-LSB offset in the DAC does not centre the SAR residue, which then spans a full
       LSB on one side.
     - high
     - The logic drives HALF only while bits are tried, and the DAC sinks half an LSB while it is
       high. The held code has no offset, so the residue spans -11.7 to +11.7 nA.
     - tests/test_sar.py runs the logic in Icarus against an ideal comparator and DAC, at both
       residue extremes and both ends of the trim range. dac bench: the HALF step is -10.9 to
       -11.1 nA at the three corners.

Third review: the port damping network
--------------------------------------

Loop figures are from the loop bench with OTA2 extracted and the other blocks on the schematic
(``signoff sim signoff/cedcap.toml loop --corner CORNER``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - 9
     - OTA2, the port and the core form a loop that never passes through O1, so a probe at O1
       alone can read a good margin while that loop is short of it.
     - high
     - R_d of 1.75 kohm (rhigh) and C_d, first 30.8 pF and now 51.4 pF (four cap_cmim units,
       finding 13), from PORT to VSS. The
       loop bench breaks the loop at O1 and again between OTA2's output and OUT, and its margin
       is the lowest over both probes, seven port cases and every unity crossing.
     - loop bench in CI, worst case over both probes: 60.7 deg at tt, 57.9 deg at slow, 58.3 deg
       at fast, each with a current-driven port and 2 pF. At the crossings it is 51.2 deg or more
       (doc/crossings.rst).
   * - 10
     - DC current drawn from X reaches the port as k I_X after the trim, which never sees it.
     - medium
     - k I_X is a line of the trimmed-offset budget, held under 5 nA.
     - ota1, ota2 and sw benches print their current into X (ix_na).
       With their magnitudes added, k I_X is 1.05 nA at tt, 0.41 nA at slow, 4.85 nA at fast
       (``sim`` of each bench) and 4.5 nA at fast, hot and 1.08 V (doc/crossings.rst). The cal bench reads the offset after
       trim in normal mode, so it contains this term.
   * - 11
     - Shorter records alone cannot bring CI under 40 minutes.
     - medium
     - The cal bench's time points were traced to their cause and cut.
     - The cal bench took 61 time points a clock cycle, 54 of them within 5 ns of an edge, and
       XSPICE had lowered trtol to 1 for the analog part. trtol back at the usual control and
       the clock run only around the calibration cut a cal run at tt from 274 to 104
       CPU-seconds. The whole CI on a clean clone of c8afa71 took 12 min 41 s on 8 cores and
       92 CPU-minutes, with all 30 slow samples on transistors (README, run times).
   * - 12
     - With a resistive port, OTA2's output current divides between OUT's capacitance and the
       path through S_out and R_d, which adds a pole.
     - low
     - S_out at most 1 kohm at slow.
     - sw bench at slow: S_out 766 ohm. The loop bench simulates the switch as sized.

Attempts on the OTA1 loop before the damping network
----------------------------------------------------

Each was simulated on the schematic with the loop bench's seven cases and the worst margin kept.

* OTA2 without the 5 pF on R_k's centre tap: the resonance is damped (58 deg with a current at
  tt, 50 deg at fast), but the 2 pF cases fall to 32 deg at tt and 15 deg at fast, and the
  followers then oscillate in common mode.
* 5 pF from the core's port side onto O1, as a lead: 49 deg at tt, 26 deg at fast, because the lag
  moves to OTA1's output pole.
* 1 pF across R_k, with 1 kohm in series on each side: 55.7 deg at tt, 43.8 deg at fast, where
  a peak of 1.36 at 63 MHz remains.

The damping network was then added. It makes the port resistive above a few MHz, so neither a
current drive nor 2 pF leaves OTA2's path a high-Q pole near OTA1's crossover.

Fourth review: after sign-off
-----------------------------

Figures are from the CI run that the README names, OTA2 extracted, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - 13
     - Ceq's corners used nearly the whole window (570.7 pF at slow, 427.4 pF at fast with
       1.08 V); k moved +3.9% and -5.5% over the corners and its mismatch sigma was 2.2%, so the
       model projected 66.5% of parts inside the window at slow.
     - high
     - Both followers share one sink at R_k's centre tap, so the sink's conductance no longer
       reaches k; the mirror's cascode diode is 1u/3u; R is 30 units and R_k 24; C_d is
       51.4 pF, and Ceq is centred on its spread, not on its margins. OTA2 is redrawn in
       14,407 um2. Still open (signoff/pending): the 100 mV headroom of every device in k's path,
       k within 1.5% at fast with 1.08 V (-2.6%), and k's sigma of 1.0% (1.93% at slow); the
       attempts are in doc/failures.rst.
     - ac rows ceq_mismatch_slow and ceq_mismatch_fast_low_supply, 30 samples each: 521.1 to
       565.5 pF at slow and 429.9 to 456.8 pF at fast with 1.08 V, all inside 425 to 575 pF.
       model rows model_yield and model_yield_fast_low_supply: yield_pct 99.84% at slow, 100% at
       fast, 99.96% at fast with 1.08 V (limit 99.7%). headroom rows ota2_headroom and
       ota2_headroom_fast_low_supply: -92 mV at tt, -64 mV at slow, -181 mV at fast, -179 mV at
       fast with 1.08 V (limit 100 mV, open). loop: 57.9 deg or more at the corners.
   * - 14
     - VMID, a divider at VDD/2, sets X, the core's plate opposite the port, through OTA1, so half
       the supply ripple reached X and the port carried it like a signal, 6.5 dB under w Ceq
       across the band (the psrr bench on the planted fault that restores that wiring).
     - high
     - OTA1 takes QUIET, the divider filtered into 4 pF through a replica-biased pseudo-resistor
       (corner 120 to 670 Hz), bypassed while RST and calibration run and opened by DONE. The
       switches' middle nodes and the VRST buffer keep the buffered VMID. The supply's own path
       through OTA2, 1.5 to 1.9 nA/mV at 200 kHz, is over the 1 nA/mV aimed at and stays in
       signoff/pending for OTA2's next redraw.
     - psrr bench, row supply_rejection (at least 30 dB, project): 37.3 dB at tt, 41.3 dB at
       slow and 33.0 dB at fast, the lowest from 20 to 200 kHz of w Ceq over the port's
       short-circuit ripple current; the planted fault that puts OTA1 back on VMID reads 6.5 dB
       and is caught. cal rows: DONE at 330 cycles, 0.07 to 20.9 nA after trim over the 30 slow
       samples.
   * - 15
     - At every start-up the DAC's source nodes were driven below VSS, and nine thick-oxide
       clamps held them near -0.55 V, checked at slow only.
     - medium
     - The clamps are gone. While RST is high the code is 128, and thick-oxide holds tie the
       dumped nodes to VSS and those of bit 7 and the half unit to OUT; their gate line falls
       through a current-limited pull-down so that their release does not push the small nodes
       under VSS. The start-up detector's cascode, whose mid-node rose over VDD on fast ramps,
       is gone.
     - dac_startup bench, rows dac_startup_low and dac_startup_high (project, -100 mV and
       +100 mV): the lowest node -36, -86 and -34 mV and the highest 18, 14 and 22 mV above VDD
       at tt, slow and fast over ramps of 0.1, 1, 10 and 100 us. dac bench at fast (outside
       CI): DNL 0.024 LSB and output conductance 0.091 uS, as before the change.

Found in the project's own runs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - R1
     - The ota1 bench read the gain-bandwidth at the 0 dB crossing. It was 37.6 MHz at slow.
     - low
     - Faster pair, 0.59 pF Miller capacitor, 60 uA second stage, rppd nulling resistor.
     - ota1_gbw 41.8 MHz at slow (CI), loop 51.2 deg or more at the crossings.
