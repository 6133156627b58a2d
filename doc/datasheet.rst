cedcap: 500 pF grounded capacitance multiplier, IHP SG13G2
==========================================================

cedcap looks like a 500 pF capacitor to ground at its port, built from a 5 pF cap_cmim core. It is
meant as the loop capacitor of the offset-cancellation loop in an optical-link receiver's limiting
amplifier, where a real 500 pF would take about 0.33 mm2 of MIM. The multiplication factor is set
by a ratio of matched rhigh units, so it holds over process and temperature, and an 8-bit SAR trims
the port's offset current at every start-up.

Operation
---------

OTA1 holds the core's bottom plate X at QUIET through the 200 kohm resistor R, so the current into
the core flows through R and appears across it. OTA2 senses that voltage across R, impresses it on
R_k with two flipped voltage followers and returns k times the core current to the port through a
class-AB mirror. The port therefore carries (1 + k) times the core current, and

    Ceq = C (1 + k) + C_d,    k = 2 A_vf R / R_k

with C = 5 pF, k about 88.5 at tt and C_d = 51.4 pF. A damping network (R_d 1.75 kohm in series
with C_d from PORT to VSS) makes the port resistive above a few MHz, which keeps OTA1's loop
through OTA2 and the port stable however the port is driven.

::

    PORT ─┬─ S_core ── CT ══ C 5 pF ══ X ──────────────────┐
          ├─ R_d 1.75 kohm ── C_d 51.4 pF ── VSS            │
          │                                ┌── R ─── Cf ──┤── O1 ◄── OTA1 ◄── QUIET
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
RST     input      active high, asynchronous assert, released on a clock edge, held at least
                   12 us after VDD is up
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
the offsets and at tt, slow and fast with 1.08 V for the capacitance.

===========================================  ======  ======  ======  ========  =================
Parameter                                    Min     Typ     Max     Unit      Source
===========================================  ======  ======  ======  ========  =================
Equivalent capacitance at 100 kHz            445.7   500.2   543.3   pF        ac, 3 corners
Equivalent capacitance, fast at 1.08 V       440.7                   pF        ac
Equivalent capacitance, samples at tt        488.3           510.0   pF        ac, 30 samples
Equivalent capacitance, samples at slow      528.1           554.6   pF        ac, 30 samples
Equivalent capacitance, samples, fast 1.08V  430.9           448.3   pF        ac, 30 samples
Admittance phase, 20 kHz to 200 kHz          83.3            89.1    deg       ac, 3 corners
Port conductance near DC                     0.47    0.69    0.69    uS        ac, 3 corners
Multiplication factor k                      86.2    88.5    88.5              ota2, model
OTA2 follower gain A_vf                      0.950   0.972   0.976             ota2, model
k mismatch sigma, 30 samples                 1.34    1.51    1.93    %         model
Projected Ceq yield, 425 to 575 pF           99.84   100     100     %         model
Port offset current after trim, samples      0.77            16.5    nA        cal, 30 samples
Port offset current after trim, corners      7.1     7.1     11.8    nA        cal, 3 corners
Port offset current before trim, samples     45              1232    nA        cal, 30 samples
Calibration time                                     330             cycles    cal, 3 corners
Supply current after calibration             204     241     268     uA        cal, 3 corners
OTA1 loop phase margin, worst port case      56.7    61.6    61.6    deg       loop, 3 corners
Port noise current at 100 kHz (estimate)     32.8    39.1    46.4    pA/rtHz   noise, 3 corners
===========================================  ======  ======  ======  ========  =================

k and A_vf are printed by the ota2 bench on the extracted OTA2 at tt, slow and fast and by the
model bench at fast with 1.08 V, which sets the minimum (k 88.5 at tt, 87.7 at slow, 87.2 at fast
and 86.2 at fast with 1.08 V: +0, -0.9, -1.4 and -2.6% of the tt value). The k mismatch sigma
and the yield projection are the model bench's, from 30 fixed-seed samples of OTA2 and the core at
tt, slow, fast and fast with 1.08 V; the sigma is largest at slow, and the yield smallest there.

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
Model Ceq at 100 kHz (pF)      500.4     544.4     445.3
Error against the ac bench     +0.05%    +0.21%    -0.09%
=============================  ========  ========  ========

The model bench itself prints ``yield_pct``, the share of 10,000 draws (fixed seed) with Ceq
within 425 to 575 pF, from normal distributions fitted to 30 mismatch samples of OTA2 and the
core at its corner; CI holds it at 99.7% or more at slow, at fast and at fast with 1.08 V.

``make model-yield`` runs the whole model bench on the 30 fixed-seed mismatch samples at slow,
fits a normal distribution to each block parameter, offsets included, and draws 10,000 parts from
them. The result, from the model, run on the working tree of 47c1d3d:

==============================================  ===========
Projected share of parts at slow                Model
==============================================  ===========
Ceq within 425 to 575 pF                        99.85%
Ceq within 450 to 550 pF                        65.25%
Offset after trim at most 40 nA                 100% (worst 17.6 nA)
==============================================  ===========

Ceq is centred on its spread: k's mismatch sigma is larger at slow (1.93%) than at fast with
1.08 V (1.34%), so the slow corner, at 543.3 pF, keeps 31.7 pF to the upper limit and fast with
1.08 V, at 440.7 pF, 15.7 pF to the lower, about four and three and a half sigmas of the 30
transistor samples at each (7.9 and 4.55 pF). Those samples stay within 528.1 to 554.6 pF at slow
and 430.9 to 448.3 pF at fast with 1.08 V, and CI judges both. The 450 to 550 pF window is not
a limit; the share in it shows how much of the 15% the corners use. On the offset, the model and
the transistors agree on the scale: the 30 transistor samples at slow end at 0.77 to 16.5 nA
after trim, and the model's worst of 10,000 draws is 17.6 nA. The model's nominal offset after
trim is lower than the transistors' because it leaves out the VRST error and the charge
injection of the reset switches.

Calibration logic
-----------------

The SAR logic (rtl/cal_sar.sv) passes its own self-checking bench and a reset test in Icarus with
no failure, over 591 calibrations with offsets across and beyond the trim range and resets during
calibration and while DONE is high. Through the kit's stock OpenROAD flow it routes with no
violation and has 0.41 ns of worst slack at the slow Liberty corner and 0.14 ns at the
fast one, with a 5% derate.

Area
----

Only OTA2 is drawn so far: 115.5 by 124.7 um (14,407 um2), 85 devices in LVS (30 MOS, 30 units
of R, 24 of R_k and the 5 pF centre-tap capacitor), from the CI run's signoff/ota2.toml. R and
R_k share one common-centroid row of rhigh units with three dummies at each end, the centre-tap
capacitor beside it. The output mirror, the shunts with their copies and the two loads each
share one diffusion in common centroid, their cascodes stand in common-centroid islands, and the
followers share isolated p-wells in common centroid. Each matched diffusion ends in a dummy
finger with its gate on the body (18 in all), which the extraction finds with drain and source
shorted and LVS leaves out.

.. image:: ../layout/ota2.png

The whole block's area is not known until the rest is drawn. The MIM capacitors
alone (core, C_d, sense and reference, OTA2's 5 pF, OTA1's Miller capacitor) come to about
0.044 mm2, of which C_d takes 0.034 mm2: it is sized for the loop's margin at fast and, with R,
to centre Ceq (doc/failures.rst).

Limits of the design
--------------------

* k moves with A_vf: it is 88.5 at tt, 87.7 at slow, 87.2 at fast and 86.2 at fast with 1.08 V,
  where the follower's load, cascode and follower run out of headroom and A_vf falls to 0.950.
  The capacitance keeps 31.7 pF inside the limit at slow and 15.7 pF at fast with 1.08 V.
* The devices that set k do not all keep 100 mV over VDSAT: the headroom bench's smallest margin
  is -92 mV at tt, -64 mV at slow, -181 mV at fast and -179 mV at fast with 1.08 V, in the
  output mirror and its input cascode (signoff/pending).
* k's mismatch sigma is 1.34 to 1.93%, above the 1.0% aimed at (signoff/pending); larger copies
  and mirror cost OTA2's bandwidth and OTA1's loop margin.
* The trim corrects the offset at start-up only. DC current drawn from X reaches the port as
  k I_X after the trim, up to 4.5 nA at fast, hot and 1.08 V.
* During the supply ramp the trim DAC's internal source nodes are pulled below VSS while the long
  sources' channels form. A thick-oxide clamp on each node holds them above -0.6 V at slow (cal
  bench, schematic), which leaves about 1.6 V across the steering switches' gate oxide at 1.08 V
  for a few hundred nanoseconds once per start-up. The swing was not measured at fast.
