cedcap: 500 pF grounded capacitance multiplier, IHP SG13G2
==========================================================

cedcap looks like a 500 pF capacitor to ground at its port, built from a 5 pF cap_cmim core. It is
meant as the loop capacitor of the offset-cancellation loop in an optical-link receiver's limiting
amplifier, where a real 500 pF would take about 0.33 mm2 of MIM. The multiplication factor is set
by a ratio of matched rhigh units, so it holds over process and temperature, and an 8-bit SAR trims
the port's offset current at every start-up.

Operation
---------

OTA1 holds the core's bottom plate X at a quiet mid-supply reference through the 200 kohm
resistor R, so the current into the core flows through R and appears across it. OTA2 senses that
voltage across R, impresses it on R_k with two flipped voltage followers and returns k times the
core current to the port through a class-AB mirror. The port therefore carries (1 + k) times the core current, and

    Ceq = C (1 + k) + C_d,    k = 2 A_vf R / R_k

with C = 5 pF, k about 88.5 at tt and C_d = 51.4 pF. A damping network (R_d 1.75 kohm in series
with C_d from PORT to VSS) makes the port resistive above a few MHz, which keeps OTA1's loop
through OTA2 and the port stable however the port is driven.

X is the core's plate opposite the port, so anything that moves X reaches the port multiplied, like
a signal. OTA1 therefore holds X at QUIET, which is VDD/2 from a resistive divider filtered into
4 pF through a pseudo-resistor: a 0.15u/10u PMOS whose gate is biased by a replica carrying about
30 nA from IB, 60 to 330 Mohm from fast to slow, so the filter's corner sits at 120 to 670 Hz
(ac runs of the vmid block alone, schematic, outside CI). A
plain divider would put half the supply ripple on X, and the port would then look like a
capacitor to VDD/2 rather than to ground. While RST is high and during calibration a transmission
gate bypasses the pseudo-resistor, so QUIET follows the divider within microseconds of power-up,
and DONE opens it. The switches' middle nodes and the VRST buffer take VMID, a buffered copy of
the divider, which needs no filtering.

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

=======================================================  ======  ======  ======  ========  =================
Parameter                                                Min     Typ     Max     Unit      Source
=======================================================  ======  ======  ======  ========  =================
Equivalent capacitance at 100 kHz                        445.4   499.9   542.5   pF        ac, 3 corners
Equivalent capacitance, fast at 1.08 V                   440.7                   pF        ac
Equivalent capacitance, samples at tt                    486.1           520.0   pF        ac, 30 samples
Equivalent capacitance, samples at slow                  521.1           565.5   pF        ac, 30 samples
Equivalent capacitance, samples, fast 1.08V              429.9           456.8   pF        ac, 30 samples
Admittance phase, 20 kHz to 200 kHz                      83.3            89.2    deg       ac, 3 corners
Port conductance near DC                                 0.44    0.67    0.67    uS        ac, 3 corners
Supply rejection, 20 kHz to 200 kHz                      33.0    37.3    41.3    dB        psrr, 3 corners
Multiplication factor k                                  86.2    88.5    88.5              ota2, model
OTA2 follower gain A_vf                                  0.950   0.972   0.976             ota2, model
k mismatch sigma, 30 samples                             1.34    1.51    1.93    %         model
Projected Ceq yield, 425 to 575 pF                       99.84   100     100     %         model
Port offset current after trim, port at VDD/2, samples   0.07            20.9    nA        cal, 30 samples
Port offset current after trim, port at VDD/2, corners   5.7     15.4    15.4    nA        cal, 3 corners
Port offset current before trim, port at VDD/2, samples  1.3             1546    nA        cal, 30 samples
Calibration time                                                 330             cycles    cal, 3 corners
Supply current after calibration                         228     269     299     uA        cal, 3 corners
OTA1 loop phase margin, worst port case                  57.9    60.7    60.7    deg       loop, 3 corners
Port noise current at 100 kHz (estimate)                 25.9    34.2    43.4    pA/rtHz   noise, 3 corners
DAC nodes on supply ramps, 0.1 to 100 us                 -86             +22     mV        dac_startup, 3 corners
=======================================================  ======  ======  ======  ========  =================

k and A_vf are printed by the ota2 bench on the extracted OTA2 at tt, slow and fast and by the
model bench at fast with 1.08 V, which sets the minimum (k 88.5 at tt, 87.7 at slow, 87.2 at fast
and 86.2 at fast with 1.08 V: +0, -0.9, -1.4 and -2.6% of the tt value). The k mismatch sigma
and the yield projection are the model bench's, from 30 fixed-seed samples of OTA2 and the core at
tt, slow, fast and fast with 1.08 V; the sigma is largest at slow, and the yield smallest there.

The phase limit of the specification is 90 deg within 10 deg, and the capacitance limit 500 pF
within 15%. The offset after trim must stay under 40 nA with the port at VDD/2. Away from VDD/2
the offset moves by the port conductance near DC times the distance, for example by 0.44 uS times
40 mV, about 17 nA, at slow. The supply rejection is the port's
short-circuit current per volt of supply ripple against w Ceq, the current that 500 pF itself
carries per volt, with the bench's 10 kohm source taken out; 30 dB is the project's row. The DAC
row gives the lowest node and the highest above VDD over every node of the DAC and ramps of 0.1,
1, 10 and 100 us, against -100 mV and +100 mV. The loop's margin is the lowest over two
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

.. image:: figures/supply_rejection.png

Below the filter's corner (120 to 670 Hz) half the supply ripple still reaches X, and the port
carries it like a signal across 500 pF. Above the corner the rejection rises by 20 dB a decade.
The supply's own path to the port, mostly through OTA2, carries about 0.5 nA/mV at low frequency
and 1.5 to 1.9 nA/mV at 200 kHz (``direct_na_per_mv``). Near 100 kHz it cancels what is left from
X, which makes the peak, and above that it sets the rejection. At fast that path and the filter's
higher corner set the 33 dB at 20 kHz.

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

When DONE rises the core is connected to the port again and the bypass of QUIET's filter opens. A
port that the external loop has pushed towards a rail during calibration then meets a capacitor
charged to VDD/2, so the loop sees the charge step of 500 pF over that difference, about 300 pC
for 0.6 V.

During calibration QUIET sits on the divider through the bypass. When the bypass opens, its
charge steps QUIET by 0.3 to 0.5 mV, and from then on the gate leakage of OTA1's input (2 pA at
slow to 19 pA at fast, from operating points outside CI) moves QUIET by that current times the pseudo-resistor, about 1 mV. Both
settle with the filter's time constant of 0.2 to 1.3 ms, and X carries them onto the port, which
the trim does not see: 0.9 nA at tt and 3.2 nA at fast in the microseconds after DONE that the
cal bench reads (cal bench with QUIET saved, schematic).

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
Model Ceq at 100 kHz (pF)      500.3     544.6     445.3
Error against the ac bench     +0.08%    +0.39%    -0.04%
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
1.08 V (1.34%), so the slow corner, at 542.5 pF, keeps 32.5 pF to the upper limit and fast with
1.08 V, at 440.7 pF, 15.7 pF to the lower, about 3.3 and 2.8 sigmas of the 30 transistor samples
at each (9.7 and 5.5 pF). Those samples stay within 521.1 to 565.5 pF at slow and 429.9 to
456.8 pF at fast with 1.08 V, and CI judges both. The quiet reference and the DAC's holds added
devices ahead of OTA2 and the core in the netlist, so these samples are other draws than those
of earlier runs. The 450 to 550 pF window is not
a limit; the share in it shows how much of the 15% the corners use. On the offset, the model and
the transistors agree on the scale: the 30 transistor samples at slow end at 0.07 to 20.9 nA
after trim, and the model's worst of 10,000 draws (the run of 47c1d3d) is 17.6 nA. The model's nominal offset after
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
to centre Ceq (doc/failures.rst). The vmid block's two (2 pF on VMID and 4 pF on QUIET) add
0.004 mm2.

Limits of the design
--------------------

* k moves with A_vf: it is 88.5 at tt, 87.7 at slow, 87.2 at fast and 86.2 at fast with 1.08 V,
  where the follower's load, cascode and follower run out of headroom and A_vf falls to 0.950.
  The capacitance keeps 32.5 pF inside the limit at slow and 15.7 pF at fast with 1.08 V.
* The devices that set k do not all keep 100 mV over VDSAT: the headroom bench's smallest margin
  is -92 mV at tt, -64 mV at slow, -181 mV at fast and -179 mV at fast with 1.08 V, in the
  output mirror and its input cascode (signoff/pending).
* k's mismatch sigma is 1.34 to 1.93%, above the 1.0% aimed at (signoff/pending); larger copies
  and mirror cost OTA2's bandwidth and OTA1's loop margin.
* The trim corrects the offset at start-up only. DC current drawn from X reaches the port as
  k I_X after the trim, up to 4.9 nA at fast (ota1 and sw benches by ``signoff sim`` on the
  schematic, ota2 from the CI run on the extracted OTA2, magnitudes added).
* The trim DAC's source nodes are held by RST during the supply ramp, while the long sources'
  channels form. RST must therefore be high from the start of the ramp, as the reset pin's
  description asks, and stay high at least 12 us after VDD is up so that the DAC's gate line and
  QUIET settle before calibration. A start-up without RST has not been simulated.
* The supply's own path to the port, mostly through OTA2's PMOS copies and output mirror, carries
  about 0.5 nA/mV at low frequency and rises to about 1.5 to 1.9 nA/mV at 200 kHz. It sets the
  rejection at fast near 20 kHz, and it is over the 1 nA/mV that the plan allots it
  (signoff/pending).
* After the hand-over, QUIET's settling adds up to 3.2 nA at fast to the trimmed offset for a few
  tenths of a millisecond (Calibration, above).
