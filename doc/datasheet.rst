cedcap: 500 pF grounded capacitance multiplier, IHP SG13G2
==========================================================

cedcap looks like a 500 pF capacitor to ground at its port, built from a 5 pF cap_cmim core. It is
meant as the loop capacitor of the offset-cancellation loop in an optical-link receiver's limiting
amplifier, where a real 500 pF would take about 0.33 mm2 of MIM. The multiplication factor is set
by a ratio of matched rhigh units, so it holds over process and temperature, and an 8-bit SAR trims
the port's offset current at every start-up.

Operation
---------

OTA1 holds the core's bottom plate X at VMID through the 200 kohm resistor R, so the current into
the core flows through R and appears across it. OTA2 senses that voltage across R, impresses it on
R_k with two flipped voltage followers and returns k times the core current to the port through a
class-AB mirror. The port therefore carries (1 + k) times the core current, and

    Ceq = C (1 + k) + C_d,    k = 2 A_vf R / R_k

with C = 5 pF, k about 92 at tt and C_d = 30.8 pF. A damping network (R_d 1.75 kohm in series
with C_d from PORT to VSS) makes the port resistive above a few MHz, which keeps OTA1's loop
through OTA2 and the port stable however the port is driven.

::

    PORT ─┬─ S_core ── CT ══ C 5 pF ══ X ──────────────────┐
          ├─ R_d 1.75 kohm ── C_d 30.8 pF ── VSS            │
          │                                ┌── R ─── Cf ──┤── O1 ◄── OTA1 ◄── VMID
          └─ S_out ── OUT ◄── OTA2 (senses O1 − X across R, R_k)
                       ◄── trim DAC (8 bit, ±3 uA)
                       ── S_sense ── C_sense 2 pF ── comparator ── SAR logic ── DONE

Pins
----

======  =========  ==========================================================================
Pin     Direction  Description
======  =========  ==========================================================================
VDD     supply     1.08 V to 1.32 V
VSS     supply     ground
IBIAS   input      10 uA sunk into the block, from the receiver's bias
CLK     input      10 MHz, needed from before RST falls until DONE rises
RST     input      active high, asynchronous assert, released on a clock edge
PORT    analog     the capacitor, biased near VDD/2 by the external loop
DONE    output     high once the trim code is held
======  =========  ==========================================================================

Operating conditions
--------------------

=================================  ==========================================================
Supply                             1.08 V to 1.32 V
Temperature                        -40 C to 85 C
Port bias                          near VDD/2, up to 20 mV peak of signal
Port source                        from 1 kohm to a current source
External capacitance on the port   0 to 2 pF
Clock                              10 MHz, 1 ns edges
Bias current                       10 uA
=================================  ==========================================================

Electrical characteristics
--------------------------

Figures are from the CI run named in the README (``signoff run signoff/cedcap.toml`` on a clean
clone), at tt (1.2 V, 27 C), slow (ss, resistors and capacitors wcs, 1.08 V, -40 C) and fast (ff,
bcs, 1.32 V, 85 C). OTA2 is simulated from its extracted layout and the other blocks from their
schematics with estimated wire loads. "Samples" are the 30 fixed-seed mismatch samples, at slow for
the offsets and at tt for the capacitance.

===========================================  ======  ======  ======  ========  =================
Parameter                                    Min     Typ     Max     Unit      Source
===========================================  ======  ======  ======  ========  =================
Equivalent capacitance at 100 kHz            438.0   502.4   570.8   pF        ac, 3 corners
Equivalent capacitance, fast at 1.08 V       427.4                   pF        ac
Equivalent capacitance, samples at tt        489.4           518.0   pF        ac, 30 samples
Admittance phase, 20 kHz to 200 kHz          83.7            89.2    deg       ac, 3 corners
Port conductance near DC                     0.50    0.52    0.58    uS        ac, 3 corners
Port offset current after trim, samples      0.38            16.3    nA        cal, 30 samples
Port offset current after trim, corners      1.0     7.4     7.4     nA        cal, 3 corners
Port offset current before trim, samples     13              1533    nA        cal, 30 samples
Calibration time                                     330             cycles    cal, 3 corners
Supply current after calibration             217     248     273     uA        cal, 3 corners
OTA1 loop phase margin, worst port case      55.1    63.2    65.6    deg       loop, 3 corners
Port noise current at 100 kHz (estimate)     36.7    41.0    47.1    pA/rtHz   noise, 3 corners
===========================================  ======  ======  ======  ========  =================

The phase limit of the specification is 90 deg within 10 deg, and the capacitance limit 500 pF
within 15%. The offset after trim must stay under 40 nA. The loop's margin is the lowest over two
break points, the port driven through 1 kohm, 10 kohm or by a current, each with 0 and 2 pF, and
calibration mode. The worst case is a current-driven port with 2 pF.

ngspice's transient analysis is noiseless and it has no periodic noise analysis, so the port noise
is an estimate from a .noise analysis of the circuit in normal mode, not a measurement.

The plots below are made by tools/plots.py (``make plots``) from the same CI run.

.. image:: figures/admittance.png

The multiplication holds up to about 1 MHz. Above that OTA1 and OTA2 run out of gain, the port
turns resistive and then inductive, and the damping network sets its impedance near the loop's
crossover. The offset-cancellation loop that cedcap serves has its corner in the tens of kHz, a
decade and more below.

.. image:: figures/loop.png

.. image:: figures/offsets.png

Calibration
-----------

While RST is high every switch is in normal mode, the DAC holds the mid code 128 and DONE is low.
After RST falls the logic puts the analog part into calibration mode and waits 32 cycles for the
buffers and both OTAs to settle. In calibration mode the core is held at zero volts, R is shorted,
and OTA2's output is switched from the port onto a 2 pF sense capacitor, so the port is left to the
external loop. Each of the 8 bits, MSB first, resets the sense node and its 2 pF reference to a
mid-supply buffer for 4 cycles, releases both for 32 cycles and strobes the comparator. DONE rises
330 cycles (33 us at 10 MHz) after RST falls, and the DAC then holds its code until the next reset.

When DONE rises the core is connected to the port again. A port that the external loop has pushed
towards a rail during calibration then meets a capacitor charged to VDD/2, so the loop sees the
charge step of 500 pF over that difference, about 300 pC for 0.6 V.

Model and yield projection
--------------------------

The Python model (cedcap/model.py) builds the port admittance from 1 kHz to 100 MHz out of block
runs made at the same corner by the model bench: C, Cf, C_d and R_d from the core, A_vf, gm2 and
the output conductance of OTA2, OTA1's gain and bandwidth, the switches' on-resistance and
capacitance, the DAC's LSB and mid-code step, and the comparator's offset. Its Ceq at 100 kHz is
held to the transistors' within 3% at every corner in CI.

=============================  ========  ========  ========
Model against transistors      tt        slow      fast
=============================  ========  ========  ========
Model Ceq at 100 kHz (pF)      501.7     570.2     437.0
Error against the ac bench     -0.14%    -0.09%    -0.21%
=============================  ========  ========  ========

``make model-yield`` runs the model bench on the 30 fixed-seed mismatch samples at slow, fits a
normal distribution to each block parameter and draws 10,000 parts from them. The result, from
the model, run on a clean clone of e67030b:

==============================================  ===========
Projected share of parts at slow                Model
==============================================  ===========
Ceq within 425 to 575 pF                        66.5%
Ceq within 450 to 550 pF                        2.4%
Offset after trim at most 40 nA                 100% (worst 19.0 nA)
==============================================  ===========

The capacitance projection is the weak point of the design: gm2, and so k, varies with a sigma of
1.95% across the samples, and the slow corner sits at 570.8 pF, 4.2 pF under the limit. CI judges
the capacitance over mismatch only at tt, where the 30 transistor samples stay within 489.4 to
518.0 pF. On the offset, the model and the transistors agree on the scale: the 30 transistor
samples at slow end at 0.38 to 16.3 nA after trim, and the model's worst of 10,000 draws is
19.0 nA. The model's nominal offset after trim is lower than the transistors' (2.9 against 7.4 nA
at tt) because it leaves out the VRST error and the charge injection of the reset switches.

Calibration logic
-----------------

The SAR logic (rtl/cal_sar.sv) passes its own self-checking bench and a reset test in Icarus with
no failure, over 591 calibrations with offsets across and beyond the trim range and resets during
calibration and while DONE is high. Through the kit's stock OpenROAD flow it routes with no
violation and has 0.41 ns of worst slack at the slow Liberty corner and 0.14 ns at the
fast one, with a 5% derate.

Area
----

Only OTA2 is drawn so far: 34,111 um2, with R and R_k in one common-centroid row.

.. image:: ../layout/ota2.png

The whole block's area is not known until the rest is drawn. The MIM capacitors
alone (core, C_d, sense and reference, OTA2's 5 pF, OTA1's Miller capacitor) come to about
0.03 mm2.

Limits of the design
--------------------

* k moves with A_vf and with the copy ratio of OTA2's output mirrors: k is 91.9 at tt, 95.8 at slow
  and 88.2 at fast. With the cap_cmim's own spread this leaves the capacitance 4.2 pF inside the
  limit at slow and 2.4 pF inside it at fast with a 1.08 V supply (doc/crossings.rst).
* OTA2's follower cascodes lose their headroom at fast devices, hot and 1.08 V, where A_vf falls
  by 2%.
* The trim corrects the offset at start-up only. DC current drawn from X reaches the port as
  k I_X after the trim, up to 4.6 nA at fast.
* The capacitance over mismatch at slow, above.
* During the supply ramp the trim DAC's internal source nodes are pulled below VSS while the long
  sources' channels form. A thick-oxide clamp on each node holds them above -0.6 V at slow (cal
  bench, schematic), which leaves about 1.6 V across the steering switches' gate oxide at 1.08 V
  for a few hundred nanoseconds once per start-up. The swing was not measured at fast.
