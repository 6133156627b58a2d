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

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 with
the kit's models at the corners of the specification: tt (1.2 V, 27 C), slow (ss, res and cap wcs,
1.08 V, -40 C) and fast (ff, bcs, 1.32 V, 85 C). Each names the run that made it. "CI" is the
`signoff run` inside `bash .ci/run` on a clean clone of commit 1fca216, and "sim" is
`signoff sim signoff/cedcap.toml BENCH --corner CORNER --samples 0` on the same circuits.

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Ceq at 100 kHz, whole circuit after calibration (top) | 425 to 575 pF | 499.3 | 567.8 | 434.1 | CI |
| Ceq at 100 kHz, ac bench | 425 to 575 pF | 499.2 | 567.1 | 434.2 | CI |
| Ceq at 100 kHz, 30 mismatch samples (stretch) | 450 to 550 pF | 484.3 to 522.0 | | | CI |
| Admittance phase, 20 to 200 kHz | 80 to 100 deg | 85.9 to 89.1 | 83.2 to 88.8 | 87.4 to 89.2 | sim ac |
| Port conductance near DC | at most 5 uS | 0.52 | 0.65 | 0.55 | sim ac |
| Calibration time | at most 400 cycles | 330 | 330 | 330 | CI |
| Port offset after trim, nominal | at most 40 nA | 7.2 | 1.4 | 0.54 | CI |
| Port offset after trim, 30 samples | at most 40 nA | | 1.3 to 17.5 | | CI |
| Port offset before trim, nominal | reported | 228 | 8.9 | 1043 | CI |
| Port offset before trim, 30 samples | reported, trim range 3000 nA | | 22 to 1416 | | CI |
| Supply current after calibration | at most 300 uA at tt | 248 | 217 | 273 | CI |
| OTA1 loop phase margin, worst case | at least 50 deg | -72.5 | 2.0 | 22.5 | CI |
| OTA1 gain, GBW | 60 dB, 40 MHz at slow | 63.0, 35.7 | 64.6, 50.6 | 61.0, 32.4 | sim ota1 |
| OTA2 gm | at most 500 uS at tt | 487 | 350 | 707 | CI |
| OTA2 current overshoot | at most 15 % | 5.7 | 11.3 | 0.7 | CI |
| VRST overshoot after a reset from a rail | at most 15 % | 0 | 1.5 | 0 | sim vmid |
| Port noise current at 100 kHz (.noise estimate, stretch) | at most 50 pA/rtHz | 43.0 | 38.4 | 49.5 | CI |

The OTA1 loop is not yet stable in every case of its bench: with the port driven by a current it is
unstable at tt, and with 2 pF on the port it has 36 to 22 deg. Through 1 kohm, the case the
capacitance benches use, it has 83 deg at tt. doc/design_review.rst gives the analysis, and
signoff/pending lists the row with its figures.

signoff notes that the initial operating points of the top and vmid benches converged only
through ngspice's transient fallback. Before the logic's first clock edge SENSE and REF have no DC
path, and the supply starts at zero, so the transient starts from that fallback point.

The calibration keeps its trim when the external loop pulls the port to either rail during
calibration: at tt the offset after trim is 7.2 nA with the port at mid-supply, at VDD and at
VSS (sim cal with `--at pull=-1,0,1`), and at fast it is 0.54 nA with the port at either rail
(`--at pull=-1,1`).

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

Measured on this machine (8 cores), one ngspice thread a run, from the file times of the CI run's run folders and, for a run alone, from `time` around sim.

| Run | CPU time |
|---|---|
| cal, one corner or sample (48 us of transient) | 7 minutes alone, 9 to 17 minutes with eight runs at once |
| top, one corner (65 us of transient) | 10.5 minutes alone, 20 to 22 minutes with eight runs at once |
| ac, loop, noise, vmid and the block benches | 7 to 90 seconds each |
| whole CI (`bash .ci/run`), 8 cores | 51 and 66 minutes in two runs, 379 and 475 CPU-minutes |

The 33 cal runs (three corners and 30 slow samples) are most of it. On a 2-core machine the
same run would take about four hours, over CI's two-hour limit, so the cal bench's run time
has to come down before the project moves to a smaller machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: device lists (NAME.cell) and the xschem schematics typed out from them by tools/schematic.py |
| netlist/ | hand-written SPICE of the two upper levels, cedcap_analog and cedcap |
| rtl/ | the calibration logic in SystemVerilog |
| benches/ | ngspice benches |
| cedcap/ | Python measurement code (capacitance, phase, loop gain, offset) used by the benches |
| tests/ | pytest tests, and test inputs in tests/cases |
| signoff/ | configuration, copy of the locked limits, pending list |
| layout/ | the OTA2 layout script for Magic, the step that adds the rhigh marks, and its picture |
| tools/ | the schematic writer, our own LU.b and wide-line spacing check, the crossings runner |
| doc/ | design review, crossings, design failures |
