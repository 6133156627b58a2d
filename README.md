# cedcap

cedcap is a grounded capacitance multiplier for IHP SG13G2. It makes 500 pF at its port from a
5 pF cap_cmim core, as the loop capacitor of a limiting amplifier's offset-cancellation loop. The
multiplication is current-mode and set by a resistor ratio: OTA1 holds the core's bottom plate X at
VMID through the 200 kohm resistor R, so the core current appears across R, and OTA2 impresses that
voltage on R_k with two folded flipped voltage followers and returns k times the core current to
the port. So Ceq = C (1 + k) with k = 2 A_vf R / R_k, which holds over process and temperature
because R and R_k are matched rhigh units. At every start-up an 8-bit SAR trims the port's offset
current.

```
 PORT ─┬─[S_core: T-switch, middle to VMID when open]── CT ══ C 5p ══ X ─────┐
       ├─ R_d 1.75k ── C_d 30.8p ── VSS (port damping)                    │
       │                                  [S_short] CT to X              │
       │                                                  ┌── R ─────────┤── O1 ◄ OTA1
       │                                                  │  Cf, S_R ────┤
       └─[S_out: T-switch]── OUT ◄── OTA2 (senses O1 − X across R, R_k) │
                    │ ◄── DAC (8 bit, ±3 uA, half LSB during trials)     │
                    ├─[S_sense]── SENSE ── C_sense 2p ── comparator (+)   │
                    └─[S_reset]── VRST     REF ── C_ref 2p ── comparator (−), S_ref to VRST
  VMID (quiet) ──► OTA1 (+)      X ──► OTA1 (−)
  IBIAS ──► bias ──► OTA1, OTA2, DAC, VMID and VRST buffers
  CLK, RST ──► cal_sar (SystemVerilog) ──► switches, DAC code, strobe, DONE
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IBIAS | input | 10 uA from the bench, sunk into an NMOS diode |
| CLK | input | 10 MHz, used during calibration |
| RST | input | active high, asynchronous assert, synchronous release |
| PORT | analog | biased near VDD/2 by the external loop, up to 20 mV peak, driven through 1 kohm or more or by a current, with 0 to 2 pF of external capacitance |
| DONE | output | high once the trim code is held |

## Results

OTA2 is drawn (layout/ota2.tcl) and every bench below simulates its extracted netlist, with
capacitance from Magic. The other blocks are simulated from their schematics with estimated wire
loads. All runs use ngspice 45 with the kit's models at the corners of the specification: tt
(1.2 V, 27 C), slow (ss, res and cap wcs, 1.08 V, -40 C) and fast (ff, bcs, 1.32 V, 85 C). "CI" is
the `signoff run signoff/cedcap.toml` inside `bash .ci/run` on a clean clone of commit babf585, and
"sim" is `signoff sim signoff/cedcap.toml BENCH --corner CORNER --samples 0` on the same circuit.

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Ceq at 100 kHz, whole circuit after calibration (top) | 425 to 575 pF | 502.3 | 570.7 | 438.0 | CI |
| Ceq at 100 kHz, ac bench | 425 to 575 pF | 502.4 | 570.8 | 438.0 | CI |
| Ceq at 100 kHz, fast at 1.08 V | 425 to 575 pF | | | 427.4 | CI |
| Ceq at 100 kHz, 30 mismatch samples (stretch) | 450 to 550 pF | 489.4 to 518.0 | | | CI |
| Admittance phase, 20 to 200 kHz | 80 to 100 deg | 86.0 to 89.1 | 83.7 to 89.0 | 87.5 to 89.2 | CI |
| Port conductance near DC | at most 5 uS | 0.52 | 0.50 | 0.58 | CI |
| OTA1 loop phase margin, worst case | at least 50 deg | 63.2 | 65.6 | 55.1 | CI |
| Calibration time | at most 400 cycles | 330 | 330 | 330 | CI |
| Port offset after trim, nominal | at most 40 nA | 7.4 | 1.0 | 1.3 | CI |
| Port offset after trim, 30 samples | at most 40 nA | | 0.04 to 17.7 | | CI |
| Port offset before trim, nominal | reported | 233 | 69 | 1048 | CI |
| Port offset before trim, 30 samples | reported, trim range 3000 nA | | 5 to 1534 | | CI |
| Supply current after calibration | at most 300 uA at tt | 248 | 217 | 273 | CI |
| OTA1 gain, GBW | 60 dB, 40 MHz at slow | | 64.6, 50.6 | | CI |
| OTA2 gm | at most 500 uS at tt | 459 | 331 | 667 | CI |
| OTA2 k = 2 A_vf R / R_k | | 91.9 | 95.8 | 88.2 | CI |
| OTA2 current overshoot | at most 15 % | 5.7 | 13.6 | 0.1 | CI |
| VRST overshoot after a reset from a rail | at most 15 % | 1.5 | 1.9 | 1.6 | CI |
| Port noise current at 100 kHz (.noise estimate, stretch) | at most 50 pA/rtHz | 41.0 | 36.7 | 47.1 | CI |

The loop's margin is the lowest over two break points (at O1, and between OTA2's output and OUT),
seven port cases (1 kohm, 10 kohm and a current, each with 0 and 2 pF, and calibration mode) and
every unity crossing. The worst case at every corner is a current-driven port with 2 pF. The port
damping network (R_d 1.75 kohm of rhigh and C_d 30.8 pF of cap_cmim from PORT to VSS) makes the
port resistive above a few MHz, which is what keeps this loop stable however the port is driven.

k moves from 91.9 at tt to 95.8 at slow and 88.2 at fast (ota2 bench, CI), which adds to the
cap_cmim's own 10% at the slow and fast corners. A_vf accounts for +0.7% and -1.9% of it. Most of
the rest is the copy ratio of OTA2's output mirrors, +3.0% and -1.7% from the mirror currents on
the schematic, because the NMOS sink's output resistance falls when fast and hot. R and R_k are the
same rhigh unit, so their ratio does not move. A higher-impedance sink would cost headroom at
1.08 V, so we centred the ends with C_d instead: the slow corner and the fast corner at 1.08 V sit
4.2 pF and 2.4 pF inside the limits.

The OTA2 layout has zero DRC errors in the kit's deck, an LVS match of 71 devices and 34,111 um2,
and its gm is 459.2 uS at tt on the extracted netlist (`signoff run signoff/ota2.toml`, SIGNOFF
PASS in the same CI run). R is 31 units and R_k six units of the same rhigh unit (w 1 um, l 4.26
um) in one common-centroid row with dummies. layout/ota2.png shows it.

The crossings of the specification's ranges that no corner reaches are in doc/crossings.rst. The
calibration keeps its trim when the external loop pulls the port to either rail during
calibration (sim cal with `--at pull=-1,0,1` on the first whole circuit, before the damping
network: 7.2 nA after trim at tt in all three cases, 0.54 nA at fast with the port at either
rail). The cal bench's clock runs only from ten cycles before RST is released to seven after
DONE, so its supply current leaves out the clock input buffer, 0.13 uA at tt.

## Set-up

Two commands, from a clone on a machine with the tools below:

    python3 -m pip install -r requirements.txt && make top    # the whole circuit calibrates and multiplies at tt
    bash .ci/run                                              # installs what it needs, builds, runs make check

`make check` is the test command: it builds the schematics, netlists and logic and the OTA2
layout, runs the pytest tests, our own LU.b and wide-line spacing check on the layout, prints
signoff/pending and then runs `signoff run` on every configuration in signoff/ (cedcap.toml and
ota2.toml). `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges, outside CI (doc/crossings.rst).

The project needs ngspice 45, xschem, Icarus Verilog, Magic, Netgen, KLayout with its Python
module, the IHP SG13G2 kit under $PDK_ROOT and `signoff`, the sign-off tool. signoff judges every
bench against the locked limits in signoff/cedcap.limits.toml and signoff/ota2.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed is on signoff/pending.

## Run times

Measured on this machine (8 cores) in the CI run named above, one ngspice thread a run. CPU time
is the user and system time of `bash .ci/run` and its children, from /usr/bin/time. A run's time
is from the file times of its run folder, with eight runs at once.

| Run | Time |
|---|---|
| cal, one corner or sample (52.2 us of transient) | 100 to 140 s |
| top, one corner (52.5 us of transient) | 141 to 151 s |
| ac, loop, noise, vmid and the block benches | a few seconds to about 2 minutes each |
| signoff/ota2.toml (DRC, LVS, extraction, gm at three corners, the layout fault) | under 1 minute |
| whole CI (`bash .ci/run`), 8 cores | 11 min 52 s wall, 83 CPU-minutes |

The 33 cal runs (three corners and 30 slow samples) are most of it. On a 2-core machine the same
CPU time would take about 45 minutes. Alone, a cal run takes about 104 CPU-seconds at tt, down
from 274 s, because the cal and top benches give the analog part back ngspice's usual truncation
error control and the cal bench runs its clock only around the calibration (doc/failures.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: hand-drawn xschem schematics (ota1, bias, vmid, comp), and device lists (NAME.cell) typed out into schematics by tools/schematic.py for the others |
| netlist/ | hand-written SPICE of the two upper levels, cedcap_analog and cedcap |
| rtl/ | the calibration logic in SystemVerilog |
| benches/ | ngspice benches |
| cedcap/ | Python measurement code (capacitance, phase, loop gain, offset) used by the benches |
| tests/ | pytest tests, and test inputs in tests/cases |
| signoff/ | configuration, copy of the locked limits, pending list |
| layout/ | the OTA2 layout script for Magic, the step that adds the rhigh marks, and its picture |
| tools/ | the schematic writer, our own LU.b and wide-line spacing check, the crossings runner |
| doc/ | design review, crossings, design failures |
