Design failures
===============

Each entry is a failure met while designing cedcap, with its cause and the fix. Figures are from
schematic simulations at the corner named.

Whole circuit
-------------

Calibration run voided by the co-simulation
   The Icarus shim printed "time reversal" whenever ngspice stepped back by more than one Verilog
   tick after a rejected time step (1.3 ps at 17 us in the first cal run at tt), and the run was
   discarded. The logic now uses a 1 ns time precision, so such steps stay inside one tick. The
   logic only acts on 100 ns clock edges.

Operating point did not converge in the ac and loop benches
   SENSE and REF had no DC path in normal mode (a capacitor, a comparator gate and open switches),
   so gmin and source stepping failed and the loop bench stopped. The logic now holds RES high
   whenever it is not calibrating, so both nodes sit on VRST outside calibration and never float.

Supply at zero in the operating point
   A PWL supply ramp has the value 0 at t = 0, which ngspice also takes for .op, even with a DC value
   given on the same line. The ac, loop and noise benches use a DC supply, and start-up is shown by
   the transient benches, which ramp it.

Offsets read on a port still settling
   With RST released 5 us after the supply ramp, the port was still charging its 500 pF through
   the 1 kohm source (about -4 uA at slow, 4.5 us after the ramp), so the untrimmed offset read
   2.7 uA at slow. The same held for the trimmed offset 2 us after done. RST is now held for 13 us,
   because the quiet reference, charging through its bypass, also pulls the port for about 10 us
   after the ramp at slow, and the offset after trim is read from 5 us after done, which the slow
   corner needs.

OTA1 loop unstable with a current-driven port
   The loop through OTA2, the port and the core resonates near 80 to 90 MHz at tt, because OTA2's
   common-mode current reaches OUT through two copy paths that do not match there, and with 2 pF
   on the port the port pole sits below OTA1's GBW. Three attempts are in the design review. The
   loop bench first judged only the first unity crossing and missed a second one at 89 MHz
   through 10 kohm. It now judges every crossing, with 100 points a decade. The port damping
   network mends it (OTA1 loop and the port, below).

OTA2
----

Follower gain 0.86
   The following device's g_ds/g_m (about 3.7 %) was multiplied by the shunt's gate swing, which is
   large because G_k/g_m1 is about 2.4. A cascode whose gate rides on the follower output through a
   diode level shift now holds the following device's VDS, and A_vf is 0.98 at tt.

Copy ratio 13 % off, straight into k
   The shunt and its output copies sat at 0.84 V and 0.18 V of VDS. The shunt is now cascoded from
   the same gate voltage as the copies.

Followers oscillating in common mode
   R_k carries no common-mode current, so each follower loop ran unloaded, with its crossover near
   340 MHz against a pole near 130 MHz. R_k is centre-tapped to 5 pF of cap_cmim (1 pF gave 36 %
   overshoot, 5 pF gives 17 % in a common-mode step).

Output NMOS mirror in triode
   Its cascode gate was set too low. The mirror is now 6u/1u with a 1u/12u diode for the cascode gate.

gm read about 1 % low
   benches/ota2.sp divided OTA2's output current by the 1 V source drive, but its 1 kohm drive
   resistors divide with R, so only 0.99 V lies across R and gm read 459.2 instead of 463.7 uS at
   tt on the extracted OTA2 (signoff sim ota2 --corner tt). The model bench found the gap. The
   bench now divides by v(O1) - v(X).

Capacitance over mismatch at slow, first attempts
   At slow the nominal Ceq is 570.8 pF, 4.2 pF under the limit, and the model's projection puts
   66.5% of parts inside 425 to 575 pF. The ota2 bench over the 30 slow samples on the schematic
   gives k a 2.20% sigma. With mismatch left on one group at a time (mm_ok=0 on the rest) the NMOS
   output mirror gives 1.26%, the PMOS copies 1.08%, R_k 0.98% (R and R_k together 0.80%, which
   shows the scatter of 30 samples) and the followers and bias under 0.05%. Three attempts on the schematic, none adopted:

   1. NMOS mirror 12u/2u instead of 6u/1u: k sigma 1.88%, OTA2's bandwidth 240 instead of 337 MHz
      at slow.
   2. PMOS copies and shunts 24u/0.8u instead of 12u/0.4u: 1.39%, bandwidth 95 MHz.
   3. Each R_k unit as four units (24 in all): 1.91%.

   All three together give 0.95% (72 MHz), which by scaling the model's spread (not a model run)
   would still leave only about 79% inside the limits, because the corners use most of the window.
   The larger part of k's corner spread comes from the followers' sinks: at slow FA sits 0.2 V
   above VSS, the sink is barely saturated, and its conductance adds 5.5% to k at slow, 2.9% at tt
   and 1.5% at fast (ideal sinks give k 91.4, 90.2 and 88.2 against 96.4, 92.8 and 89.5). A sink
   of 140u/8u raised the current by 45% and OTA2's overshoot at slow to 27% (limit 15%), and a
   self-cascoded sink starved the followers. Flattening k over the corners needs a sink that stays
   saturated at 0.2 V with the same current, and then a new OTA2 layout. The figures are from the
   ota2 bench on the schematic (`signoff sim` at each corner, and with `--samples 30` at slow), run
   again outside the project on edited copies of its netlist, which are not committed.

Followers' sinks at the saturation edge at slow
   The two sinks under the followers saw FA and FB, 0.2 V above VSS at slow. Both followers now
   share one sink, 140u/4u, at R_k's centre tap MID: the difference current flows in R_k alone and
   the sink carries only the common mode. k against its tt value went from +3.9%, -3.6% and -5.5%
   at slow, fast and fast with 1.08 V to +0.68%, -1.75% and -2.72% (ota2 bench, extracted OTA2,
   with R then 32 units). MID still sits low at slow, and the sink keeps -28 mV of headroom there,
   but its conductance no longer reaches k.

Bias currents 25% off after the layout's fingers
   The schematic had one finger where the layout drew two to eight, so the extracted devices had
   other diffusion areas and narrow-width effects, and bias currents moved by about 25% between
   the schematic and the extracted OTA2 (ota2 bench at tt on each, working runs whose logs were
   not kept). LVS compares total widths and does not see it. The
   schematic now gives every device the layout's finger count.

Output mirror ratio and its cascode diode
   The 1u/12u diode set CASN so high that the mirror's input cascode ran in triode (-330 mV of
   headroom at fast, headroom bench on the extracted OTA2). A 1u/3u diode moves the cascode to
   -181 mV and the mirror to -117 mV at fast (the same bench on the schematic): their sum is bound by the mirror's VGS, so the input cascode and the mirror cannot both
   keep 100 mV over VDSAT where the threshold is low. The shorter diode is kept, because it
   brings the output copy ratio back (k 94.4 against 91.9 at tt on the schematic) and narrows k's
   corner spread (below).

k at fast with 1.08 V
   k loses 2.6% there, most of it A_vf (0.950 against 0.972 at tt): the follower's load, cascode
   and follower share VDD - FA, and their three margins add up to -65 mV at this supply. Attempts
   on the schematic (ota2 and loop benches with ``--schematic`` on edited copies of the netlist,
   not committed), each against its own tt value, slow / fast / fast with 1.08 V:

   1. Loads 80u/4u and follower cascodes 40u/2u: +0.84 / -1.18 / -1.64%, OTA2 76 MHz at fast.
   2. As 1 with the 1u/3u CASN diode: -0.73 / -0.99 / -1.56%; OTA1's loop at fast 53.0 deg
      against 56.75 deg for the design as it stood.
   3. Loads 60u/3u, follower cascodes 40u/2u, CASN 1u/3u: -0.69 / -1.13 / -1.73%, 54.0 deg.
   4. CASN 1u/3u alone: -0.91 / -1.40 / -2.59%, OTA2's bandwidth unchanged (86 MHz at fast).

   A bootstrap diode of 1u/2u or 1u/8u, or follower cascodes of 80u/2u, each lowered k at fast
   with 1.08 V. Attempt 4 is adopted; the others buy a point of k with the loop's margin, which
   stays at 55 deg or more only with OTA2's bandwidth as it is. k's spread stays open in
   signoff/pending.

Headroom of the devices that set k
   The headroom bench reads VDS - VDSAT of every device in k's path with 40 mV across R in
   either sign. On the extracted OTA2 the smallest is -92 mV at tt, -64 mV at slow (the output
   mirror; the sink has -28 mV),
   -181 mV at fast and -179 mV at fast with 1.08 V (the mirror's input cascode). Three attempts:
   the shared sink at MID (above: 106 mV at tt, 244 mV at fast, -28 mV at slow), the
   1u/3u CASN diode (above), and the loads and cascodes of attempt 3 above (-187 mV at fast on the
   schematic). The bootstrapped follower itself runs 26 to 35 mV under saturation at every
   corner: its VDS is a diode drop less its cascode's VGS, which is what holds A_vf near 1.
   The two rows stay open in signoff/pending.

k's mismatch
   With mismatch on one group at a time (mm_ok=0 on the rest, 30 slow samples of the ota2 bench
   on the schematic) k's sigma comes from the PMOS shunts and copies (1.62%), the output mirror
   and its cascodes (1.38%), R and R_k (0.58%) and the PMOS cascodes (0.09%). The kit draws a
   2 nm spread of L for each device whatever its area, 0.5% of current on the 0.4 um copies.
   Shunts and copies of 18u/0.6u give 1.52% and OTA2 51 MHz at fast; with the mirror at 16u/3u
   as well, 1.21% and 33 MHz; the mirror alone at 16u/3u, 42 MHz (against 86 MHz). None is
   adopted: OTA1's loop has 56.7 deg at fast with OTA2 as it is. The sigma stays open in
   signoff/pending, and Ceq is centred on it instead (below).

Capacitance centred on its spread, not on its margins
   With equal margins of 18.7 pF at slow and at fast with 1.08 V, the model's projection gave
   96.65% at slow and 100% at fast with 1.08 V, because k's sigma is larger at slow (1.83% against
   1.23%, model bench with R at 32 units and the 1u/12u CASN diode). Ceq is now placed so that both
   margins hold 4.0 and 3.4 of their own sigmas (ac bench over 30 samples: sigma 7.9 pF at slow,
   4.55 pF at fast with 1.08 V; margins of 31.7 and 15.7 pF): R from 32 to 30 units and C_d from 4
   x 9.4 pF to 4 x 12.9 pF. C_d at 4 x 7.9 pF with R at 32 units and the 1u/12u diode centred it as
   well, but OTA1's loop at fast fell from 55.1 to 53.7 deg, while the larger C_d gives 56.7 deg.
   C_d's MIM grows from about 0.025 to 0.034 mm2. The figures of the design are in the datasheet
   from the CI run.

OTA1
----

Gain 53 dB
   sg13_lv_nmos has a low output resistance even when long (an Early voltage of about 1.2 V at
   L = 2 um in weak inversion). The input pair and the mirrors are now two devices in series, which
   gives 64.6 dB at slow.

Negative phase margin at slow
   The rhigh nulling resistor is about 1.7 times larger at slow than at fast, while 1/gm of the
   second stage falls when cold, and an 8 um resistor put the zero below the GBW at slow. It was
   then cut to 3.5 squares, and later replaced by rppd (gain-bandwidth under 40 MHz, below).

Gain-bandwidth read at the 0 dB crossing
   The ota1 bench printed the frequency where the gain crosses 0 dB as the gain-bandwidth. At slow
   the rhigh nulling zero fell to about 60 MHz and lifted the gain near crossover, so the crossing
   (50.6 MHz) lay 34% above the gain-bandwidth, 37.6 MHz against the specification's 40 MHz. The
   model bench took the same crossing for its single-pole OTA1. Both now take the DC gain times
   the -3 dB frequency, and the ota1 bench prints the crossing beside it as ugf_mhz.

Gain-bandwidth under 40 MHz, and the loop's margin
   OTA1's loop through OTA2, the port and the core (the OUT probe) holds X through OTA1, so its
   gain near its 25 MHz crossover follows OTA1's gain-bandwidth. With the MIM at bcs that is 1.2
   times the slow figure, and every MHz gained at slow cost about 1 deg at ss devices with bcs
   passives, the lowest crossing (51.7 deg before). Four attempts missed it (loop bench at the
   corners and crossings, schematic, OTA2 extracted). A tail 1.25 times the diode gave 45.4 MHz,
   but OTA1 as a follower in calibration mode fell to 44.7 deg there. Tail and sink 1.25 times
   gave 46.4 deg at the OUT probe. A 10% smaller Miller capacitor with a 1.5 times sink gave
   41.4 MHz and 49.6 deg. Longer nulling resistors, for lead at 25 MHz, lifted the follower's gain
   into the poles near 120 MHz and took it to 24 to 49 deg at ff, bcs, 1.32 V, -40 C. The pair's
   own pole set the trade. It now runs at 15 uA in 0.75 um devices, so its fT is higher and the
   Miller capacitor can grow to 0.59 pF, the second stage carries 60 uA, and the nulling resistor
   is rppd, whose corners and temperature move the zero by 1.2 times where rhigh moved it by 2.2.
   That gives 41.8 MHz at slow and 51.2 deg at the lowest crossing, for 27 uA more at tt.
   Five of the 23 variants lost the loop bench's operating point at ss devices with bcs passives,
   as in "Operating point lost with a long pseudo-resistor" below: ngspice fell back to a
   transient operating point that left QUIET near 0 V, and the post found no unity crossing. One
   of them also stopped the ota1 bench's transient at fast. The sizes adopted converge at every
   corner and crossing, but how close they are to losing it again is not known.

Comparator
----------

7 mV systematic offset
   The NAND latch sat on the StrongARM's outputs and loaded them by its stored state. An inverter
   pair on each side now isolates it.

Output glitch in slow regeneration
   Both latch inputs went low together and OUT glitched high. The first inverters are now
   low-threshold.

Switches
--------

64 nA into the sense node at fast
   With the port at VSS during calibration, a plain S_out leaked through a 6 um NMOS at VGS = 0 at
   85 C. S_out is now a T-switch like S_core, with its middle node on VMID.

OTA1 loop and the port
----------------------

Damping resistor too small at fast
   The first network of 1 kohm and 20 pF gave 46.5 deg at the OUT probe at fast with a
   current-driven port. rhigh sits at its bcs value and is hot there, so the drawn 1 kohm was
   about 650 ohm and the network's corner moved up into the loop's crossover. R_d is now 1.75 kohm
   at tt, and C_d of 26.4 pF kept the corner at about a third of the crossover at fast.

S_out too resistive at slow
   The T-switch S_out measured 3.8 kohm at slow, which with the capacitance on OUT put a pole near
   the crossover of the loop through OTA2 and the port. Its devices are now 30 um wide with 10
   fingers, 766 ohm at slow.

Capacitance off centre after C_d
   C_d adds to Ceq at 100 kHz, so the first network left the slow corner 8 pF from 575 pF. R was
   re-centred to 31 units and C_d trimmed from 27.4 to 26.4 pF, which left 498.0, 565.9 and
   434.0 pF at tt, slow and fast. C_d later grew to 30.8 pF for the fast crossing at 1.08 V
   (doc/crossings.rst).

Matching the delays of the two copy paths made the loop worse
   OTA2 rings near 85 MHz because the 5 pF CMID on R_k's centre tap carries a common-mode current
   that the two unequal copy paths do not cancel. Giving the paths equal delay cost 1.2 deg of
   margin at fast, so it was not kept, and the network damps the ring.

Run time of the calibration bench
---------------------------------

Time points at every clock edge
   The cal bench took about 61 time points a clock cycle, 54 of them within 5 ns of an edge,
   because ngspice cuts the step at each corner of the clock source and then lets it only double
   a step. XSPICE devices also make ngspice lower trtol to 1 for the whole circuit. We give trtol
   back as 70, which with the kit's reltol of 1e-4 is the truncation-error control that ngspice
   applies by default, and run the clock only from ten cycles before RST is released to seven
   after DONE. At tt the run went from 274 to 104 CPU-seconds, with the offsets unchanged within
   0.02 nA.

Timestep too small during start-up
   With trtol 70 and steps of up to 20 ns, 5 of the 33 cal runs (fast and four slow samples)
   stopped with "timestep too small" at node ibias between 0.8 and 1.6 us, while the blocks start
   up from the supply ramp. A 5 ns step limit removed every failure in the first 3 us of all 33
   decks, for about 5% more time.

Sparse solver KLU
   KLU was 11% faster, but one slow sample then stopped with a singular matrix at the vmid divider
   node. We kept the default solver.

Clock source without corners
   A smooth clock source avoided the breakpoints, but the time step then stepped over the 1 ns
   edges and moved logic edges by up to 11 ns. The clock keeps its PULSE edges.

Operating point that fell back to a transient
   The vmid bench held the port at VDD/2 with a DC source while the supply was at zero, and gmin
   and source stepping both failed. A 1 Tohm shunt on every named node, SENSE and REF among them,
   did not help, so the floating nodes were inside the devices. The port source now ramps with the
   supply in every transient bench, and no bench falls back. SENSE and REF have a DC path whenever
   RST is high, because the logic's asynchronous reset sets RES without a clock.

Calibration logic
-----------------

Reset test failed every output check
   In Icarus 13, $isunknown on a concatenation returned 1 even when every bit was known. The
   reset test now takes the reduction XOR of the outputs and compares it with x.

Reset test missed unknown outputs at the first reset edge
   Arming the test in one block and checking in another on the same reset edge was a race, so a
   synchroniser without an asynchronous reset went unseen. Arming and checking are now in one block.

Outputs unknown at power-up in the bench
   A reset that started high through a declaration gave no edge, so the asynchronous reset never
   ran before the first clock edge. The bench starts reset low and asserts it at 5 ns. This was the
   bench, not the logic.

OpenROAD flow of the logic
--------------------------

Slack that read zero
   OpenSTA's worst_slack command returns seconds, so both slacks printed as 0.0000 and would have
   met their rows without being read. The timing script now sets its time unit to ns.

Extraction that did not reach the timer
   Maximum and nominal RC rules gave the same slack. The script now writes the SPEF and reads it
   back, and the slow setup slack moves from 77.85 ns with minimum RC to 77.71 ns with maximum RC.

Core too small
   A 60 um core was 69% used, so global placement raised the density to 0.79. An 80 um core at
   density 0.6 cured it, and detailed routing went from 53 s to 20 s.

Model
-----

Comparator offset refused in mismatch samples
   The model bench reads the comparator's offset from the comp bench's ramp, whose 2 mV cases
   count as errors, so every sample with more than 2 mV of offset was refused as a wrong decision.
   Only the end of the ramp (14.9 mV) now marks a missing offset.

Value line broken by a note on stderr
   In the yield projection the model bench stopped at slow mismatch sample 10 with no value for
   i_127_0, because ngspice's "Starting dynamic gmin stepping" note on stderr landed in the middle
   of the echoed value line. The bench now keeps stderr in a file of its own and checks both for
   errors.

OTA2 pole and zero that could not be fitted
   The first fit of OTA2's pole and right-half-plane zero used the -3 dB point and the delay at
   1 MHz, which has no solution when the zero lies below the pole. The fit now matches magnitude
   and phase at 20 MHz.

Quiet reference for X
---------------------

Half the supply ripple on X
   X sat at VMID, which is VDD/2 from the divider, so supply ripple reached X at half its size and
   came out at the port with the core's current: the port looked like a capacitor to a node
   carrying VDD/2. With OTA1's input on VMID, as the planted fault puts it back, the psrr bench
   gives 6.5 dB at each corner (schematic). OTA1's input now takes QUIET, the divider filtered by
   a replica-biased pseudo-resistor into 4 pF, with its corner at 120 to 670 Hz.

VMID buffer in the ripple path
   With the filter in front of the VMID buffer, X still carried 4% of the ripple at tt, because
   the five-transistor follower's input devices see VDD on one drain and not on the other, and
   their output conductance turns that into an offset. Longer devices only took it to 2% (ac runs
   of the vmid block alone, outside the project). OTA1
   therefore takes QUIET straight, and VMID, still from the divider, serves only the switches'
   middle nodes and the VRST buffer.

Leakage of the quiet node at the hand-over
   QUIET sits on the divider through its bypass during calibration and relaxes by the leakage
   times the pseudo-resistor once DONE opens the bypass, and X carries that ramp onto the port as
   Ceq/C_QUIET times the leakage. With 2 pF and the VMID buffer's 32 um2 input on the node as well,
   about 40 pA at fast made about 10 nA at the port. The buffer now sits on the divider, OTA1's
   input is the only gate on QUIET (2 to 19 pA from slow to fast) and the capacitor is 4 pF, so
   the estimate is 0.3 to 2.3 nA from slow to fast, a ramp that lasts 0.2 to 1.3 ms. These
   leakage figures are from operating points of decks outside the project, built on the ac
   bench. A cal run with QUIET saved read the ramp as 0.7 nA at tt and 2.4 nA at fast with the
   first, 90 um pseudo-resistor, and 0.9 and 3.2 nA with the 10 um one below, whose shorter time
   constant also passes the bypass's own step at opening (0.3 to 0.5 mV) faster.

Operating point lost with a long pseudo-resistor
   The pseudo-resistor was first 90 um long, 0.5 to 2.8 Gohm, for a corner of 14 to 78 Hz. A
   subthreshold resistor passes at most about n Vt / R once the voltage across it grows, only
   7 pA at slow, so gmin stepping pulled QUIET to ground and Newton never found its way back. In
   40 of the 60 ac runs over the slow mismatch samples ngspice fell back to a transient operating
   point that left QUIET near 0 V, and Ceq read 59.9 pF (22.5 um: 12 of 60). At 10 um it is 60 to
   330 Mohm, passes about 100 to 500 pA, and the operating point converged in 58 of 60 runs at the
   first try and in all 60 for the ac analysis itself. The corner rose to 120 to 670 Hz, which took
   the rejection at fast from 41 to 33 dB.

Reference settling after the ramp
   With 4 pF on QUIET behind the 198 kohm divider and a bypass of 0.5 um devices, the port still
   drew -29 nA at slow when RST fell, 12 us after the ramp (cal bench). The divider is now 8 units
   of 50 kohm and the bypass twice as wide, which brings the port back to 72.6 nA before trim,
   within 5 nA of its value before the change.

Trim DAC
--------

NMOS sinks at about 0.5 uS
   Long sg13_lv_nmos devices have an Early voltage of only 2 to 8 V at these currents. Every NMOS
   mirror is now a wide short device over a long one, which gives 0.04 uS at 3 uA.

Slow gate line after the supply ramp
   The array's gate line holds about 50 pF and follows VDD during the ramp, so the reference took 6
   to 7 us to slew. A start-up aid (a 16-unit replica, a 0.3 uA detector and a bounded sink) now
   pulls it in. A hard aid overshot by about 0.4 V, so its current is mirrored from IB and bounded.

Source nodes below VSS during the supply ramp
   While the array's gate line falls after the ramp, the steering switches are both off and the
   40 um long sources draw their channel charge from their drains, so NODE0 to NODE7 swung to
   -2.8 to -3.2 V at slow in a DAC-only ramp with code 128 and to -1.4 V in the cal bench
   (mismatch sample 11). The kit's non-quasi-static model (rfmode=1 on the sources) still gave
   -0.8 V. A PMOS dump cannot pass that charge once its node falls under its threshold, and a
   node steered to OUT gets too little through its PMOS switch while VDD is still low. Nine
   thick-oxide clamps first held the nodes near -0.55 V, which still left about 1.6 V across the
   switches' thin oxide, and they were checked at slow only. The clamps are gone. While RST is
   high the code is 128, and thick-oxide NMOS holds (2u/0.45u) tie the dumped nodes to VSS and
   the nodes of bit 7 and the half unit to OUT. The dac_startup bench now shows every node of the
   DAC inside -86 to +23 mV of the rails over ramps of 0.1, 1, 10 and 100 us at the three
   corners, and the dac bench's DNL at fast is 0.024 LSB as before (``signoff sim
   signoff/cedcap.toml dac_startup`` and ``dac``, schematic). The attempts on the way:

   * NMOS dumps in place of the PMOS ones hold a dumped node at VSS at all times, but a thin-oxide
     NMOS leaks about 1 nA at fast and 85 C from a node or from OUT whatever its length (0.5 to
     8 um), and the dumped nodes then swing 0.6 V at every code change, which disturbs the gate
     line. The DNL at fast rose to 0.1 to 1.4 LSB.
   * PMOS holds from VDD while RST is high crowbar into OUT through the switch of bit 7, 5 uA
     during reset with 0.15u/2u holds and 44 uA with short ones.
   * Thick-oxide holds of 1u driven straight by RST pulled NODE0 to -0.30 V when released,
     because their gate charge lands on a node that only 23 nA recharges; 0.3u holds still gave
     -0.17 V. RST now reaches the holds through a pull-down limited by a 0.15u/4u device from IB,
     so they release in 50 to 85 ns (90 to 10%). The first such driver, a long NMOS, coupled the inverter's
     edge onto the hold line 0.55 V over VDD through its own gate.
   * 0.3u holds were too weak at slow, -40 C, while VDD passes 0.5 V on the 100 us ramp, where the
     start-up aid pulls the gate line down: NODE5 fell to -129 mV. The holds are 2u.
   * The start-up detector's cascode mid-node rose 0.11 to 0.23 V over VDD on the 0.1 us ramp,
     pushed by its 16 um long bottom device's channel, so the detector sink is one device now.

OTA2 layout
-----------

Every resistor and the MIM drawn on one spot
   The kit's rhigh and MIM generators in Magic reset the box to the origin before drawing, so all
   45 resistor units and the MIM landed on one spot and only one rhigh was extracted. Each
   generated device is now drawn in a cell of its own and placed by instance.

Magic reported success after a script error
   Magic exits 0 when the Tcl script stops on an error. The make rule now feeds Magic /dev/null and
   fails when ota2.mag was not written.

gm row without a value on the extracted netlist
   benches/ota2.sp read the follower devices by name for its headroom figure, and extracted
   devices are renumbered, so the run of signoff/ota2.toml stopped. The headroom loop moved to
   benches/ota2_headroom.sp, which `make crossings` then ran on the schematic. It is now the
   circuit of the headroom command bench, which finds each device by its nets in the netlist it
   simulates, extracted or schematic.

Area over 15,000 um2 after R lost a unit
   The capacitor on R_k's centre tap is placed from the right end of the resistor row, and a
   transistor row goes beside it only if it fits left of it. With R at 30 units instead of 31
   the row was 1.9 um shorter, one transistor row no longer fitted beside the capacitor and went above it,
   and the bounding box grew from 14,250 to 15,972 um2 (signoff/ota2.toml). Three dummy units at
   each end of the resistor row instead of two bring it back to 14,407 um2 and shield the end
   units better.

Headroom report naming the wrong drain
   Extraction does not know drain from source, so the headroom bench printed some extracted
   devices with the nets swapped ("sink x5 (drain vss, ..., source mid)"). The margin was right,
   as only magnitudes are read. Each device found is now reported with its role's drain and
   source, and a test reads the swapped sink of a recorded extracted netlist.