# cedcap

cedcap is a grounded capacitance multiplier for IHP SG13G2. It makes 500 pF at its port from a
5 pF cap_cmim core, as the loop capacitor of a limiting amplifier's offset-cancellation loop. The
multiplication is current-mode and set by a resistor ratio: OTA1 holds the core's bottom plate X at
QUIET, a mid-supply reference filtered far below the band, through the 200 kohm resistor R, so the
core current appears across R, and OTA2 impresses that voltage on R_k with two folded flipped
voltage followers and returns k times the core current to the port. So Ceq = C (1 + k) with
k = 2 A_vf R / R_k, which holds over process and temperature because R and R_k are matched rhigh
units. Because X is quiet, supply ripple reaches the port at least 33 dB under what the 500 pF
itself carries from 20 to 200 kHz at the tt, slow and fast corners, so there the port behaves like
a capacitor to ground. With fast devices when cold the rejection falls below 30 dB. At every
start-up an 8-bit SAR trims the port's offset current.

```
 PORT ─┬─[S_core: T-switch, middle to VMID when open]── CT ══ C 5p ══ X ─────┐
       ├─ R_d 1.75k ── C_d 51.4p ── VSS (port damping)                    │
       │                                  [S_short] CT to X              │
       │                                                  ┌── R ─────────┤── O1 ◄ OTA1
       │                                                  │  Cf, S_R ────┤
       └─[S_out: T-switch]── OUT ◄── OTA2 (senses O1 − X across R, R_k) │
                    │ ◄── DAC (8 bit, ±3 uA, half LSB during trials)     │
                    ├─[S_sense]── SENSE ── C_sense 2p ── comparator (+)   │
                    └─[S_reset]── VRST     REF ── C_ref 2p ── comparator (−), S_ref to VRST
  VDD/2 divider ─┬─ pseudo-resistor (bypassed until DONE) ── QUIET, 4 pF ──► OTA1 (+)     X ──► OTA1 (−)
                 └─ VMID buffer (switch middles) ── VRST buffer (resets)
  IBIAS ──► bias ──► OTA1, OTA2, DAC, VMID and VRST buffers, the reference's replica
  CLK, RST ──► cal_sar (SystemVerilog) ──► switches, DAC code, strobe, DONE
  RST ──► DAC source-node holds        DONE ──► reference bypass
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IBIAS | input | 10 uA from the bench, sunk into an NMOS diode |
| CLK | input | 10 MHz, used during calibration |
| RST | input | active high, asynchronous assert, synchronous release; high from the supply ramp until at least 12 us after it |
| PORT | analog | biased near VDD/2 by the external loop, up to 20 mV peak, driven through 1 kohm or more or by a current, with 0 to 2 pF of external capacitance |
| DONE | output | high once the trim code is held |

## Results

The datasheet (doc/datasheet.rst) gives every figure, the plots, the model's yield projection and
the limits of the design. The main rows from `signoff run signoff/cedcap.toml` inside
`bash .ci/run` on a clean clone of commit 0dc5704 are
below. OTA2 is simulated from its extracted layout and the other blocks from their schematics
with estimated wire loads, at tt (1.2 V, 27 C), slow (ss, res and cap wcs, 1.08 V, -40 C) and fast
(ff, bcs, 1.32 V, 85 C).

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Ceq at 100 kHz, whole circuit after calibration | 425 to 575 pF | 499.4 | 542.0 | 445.0 |
| Ceq at 100 kHz, ac bench (fast: also at 1.08 V) | 425 to 575 pF | 499.9 | 542.5 | 445.4, 440.7 |
| Ceq over 30 mismatch samples (fast at 1.08 V) | 425 to 575 pF | 486.1 to 520.0 | 521.1 to 565.5 | 429.9 to 456.8 |
| Projected Ceq yield, 10,000 draws (model; fast also at 1.08 V) | at least 99.7% (project) | 100 | 99.84 | 100, 99.96 |
| k = 2 A_vf R / R_k, ota2 bench (fast: also at 1.08 V, model bench) | within 1.5% of tt (project) | 88.47 | 87.67 | 87.23, 86.18 |
| Admittance phase, 20 to 200 kHz | 80 to 100 deg | 85.7 to 89.0 | 83.3 to 89.0 | 87.3 to 89.2 |
| Supply rejection, 20 to 200 kHz | at least 30 dB (project) | 37.3 | 41.3 | 33.0 |
| OTA1 gain-bandwidth, DC gain times the -3 dB frequency (tt and fast: the model bench's OTA1 block run, schematic) | at least 40 MHz at slow | 39.5 | 41.8 | 38.3 |
| OTA1 loop phase margin, worst port case | at least 50 deg | 60.7 | 57.9 | 58.3 |
| Headroom of OTA2's devices in k's path | at least 100 mV (project, open) | -92 | -64 | -181 |
| Port offset after trim, port at VDD/2, 30 samples | at most 40 nA | | 0.07 to 20.9 | |
| Calibration time | at most 400 cycles | 330 | 330 | 330 |
| Trim DAC nodes on supply ramps of 0.1 to 100 us | -100 mV to VDD + 100 mV (project) | -36, +18 | -86, +14 | -34, +22 |
| Supply current | at most 300 uA at tt | 269 | 228 | 299 |
| Model Ceq against the transistors (model) | within 3% | +0.08% | +0.39% | -0.04% |
| Logic bench failures, flow slack slow and fast, route violations | 0, at least 0, 0 | 0, 0.41 ns, 0.14 ns, 0 | | |

That run ended SIGNOFF PASS for ota2.toml and SIGNOFF OPEN for cedcap.toml: every row passed
except the two headroom rows, which are on signoff/pending with their figures, and all four
planted faults were caught. The clone lay beside the shared folder, so signoff's lock check
compared both locked files and passed. The supply rejection and DAC rows are the
project's own, from the psrr and dac_startup benches. OTA1's gain-bandwidth row sits at slow
alone, so its tt and fast figures are the model bench's OTA1 run. The headroom, k-spread and
k-sigma figures are unchanged from the run before, since OTA2 is.

The OTA2 layout has zero DRC errors in the kit's deck, an LVS match of 85 devices and 14,407 um2
(115.5 by 124.7 um), and its gm is 456.7 uS at tt on the extracted netlist. R is 30 units and
R_k 24 units of the same rhigh unit (w 1 um, l 4.26 um) in one common-centroid row with three
dummies at each end. The crossings of the specification's ranges are in doc/crossings.rst, and
what is still open is in signoff/pending.

## Set-up

Two commands, from a clone on a machine with the tools below:

    python3 -m pip install -r requirements.txt && make top    # the whole circuit calibrates and multiplies at tt
    bash .ci/run                                              # installs what it needs, builds, runs make check

`make check` is the test command: it builds the schematics, netlists and logic and the OTA2
layout, runs the pytest tests, our own LU.b and wide-line spacing check on the layout, prints
signoff/pending and then runs `signoff run` on every configuration in signoff/ (cedcap.toml and
ota2.toml). `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges, outside CI (doc/crossings.rst), `make model-yield` makes the model's
yield projection, `make plots` the datasheet's plots from the last signoff run, and
`make compare-netlists` checks the leaf schematics as drawn in revision 596d5a9 against the
netlists of revision 2bdf2cd, in which ota2, sw, the DAC and the core were still typed out from
device lists (`AFTER=` compares the working tree instead).

The project needs ngspice 45, xschem, Icarus Verilog, Magic, Netgen, KLayout with its Python
module, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT and `signoff`, the sign-off tool. signoff judges every
bench against the locked limits in signoff/cedcap.limits.toml and signoff/ota2.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed is on signoff/pending.

## Run times

Measured on this machine (8 cores), one ngspice thread a run. The cal, top and last two rows are
from the CI run named above, the cal and top times from its run folders. The psrr and dac_startup
rows are from `signoff sim` at one corner while no other run was going, and the others from the
CI run of c8afa71 and not measured again since. CPU time
is the user and system time of `bash .ci/run` and its children, from /usr/bin/time.

| Run | Time |
|---|---|
| cal, one corner or sample (52.2 us of transient) | about 2.8 minutes with eight runs at once |
| top, one corner (52.5 us of transient) | about 3.9 minutes with eight runs at once |
| model bench, one corner | about 1 minute |
| OpenROAD flow of the logic | about 70 seconds on 2 cores |
| signoff/ota2.toml (DRC, LVS, extraction, gm at three corners, the layout fault) | under 1 minute |
| psrr bench, one corner (two ac sweeps) | about 4 seconds |
| dac_startup bench, one corner (four ramps) | about 9 seconds |
| spec check of signoff/cedcap.toml, every bench and sample | 1150 s wall |
| whole CI (`bash .ci/run`), 8 cores | 20 min 13 s wall, 140 CPU-minutes |

The 33 cal runs (three corners and 30 slow samples) are most of it; the 60 ac runs over mismatch
at slow and at fast with 1.08 V and the model bench's samples at four corners came with the
capacitance rows. On a 2-core machine the same CPU time would take about 70 minutes. The CI run
of 1ef151b, with the same circuit and the same figures, took 125 CPU-minutes, and the one before
the present OTA1 98. A cal run at tt took 190 CPU-seconds with the earlier OTA1 and with the
present one, run side by side with `signoff sim`, so the rise is the machine's, not the
circuit's, and the 104 CPU-seconds of c8afa71's cal run was not reached again. The cal and top benches give the analog part back ngspice's
usual truncation-error control, and the cal bench runs its clock only around the calibration
(doc/failures.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, each an xschem schematic drawn by hand, with the reason for each size beside the device |
| netlist/ | hand-written SPICE of the two upper levels, cedcap_analog and cedcap |
| rtl/ | the calibration logic in SystemVerilog, its self-checking bench and reset test |
| benches/ | ngspice benches |
| cedcap/ | Python measurement code used by the benches, the model and its bench, the logic's command bench |
| flow/ | the OpenROAD flow configuration and script of the logic |
| tests/ | pytest tests, and test inputs in tests/cases |
| signoff/ | configuration, copy of the locked limits, pending list |
| layout/ | the OTA2 layout script for Magic, the step that adds the rhigh marks, and its picture |
| tools/ | our own LU.b and wide-line spacing check, the crossings runner, the netlist comparison, the datasheet plots |
| doc/ | design review, crossings, design failures |
