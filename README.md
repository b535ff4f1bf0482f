# Duilex

Duilex is a current-mode, linear-in-dB variable gain amplifier for the IF
automatic gain control loop of a wireless receiver. It is a hard macro on
IHP SG13G2 with the sg13_lv devices, for 1.14 to 1.26 V and -20 to 85 C. Its
gain follows the pseudo-exponential law

    A(k) = G0 (1/k) (1 - k)/(1 + k),        k = R2/R1 = 0.85 - 0.65 VCTRL/1.0 V

A complementary pre-VGA gives the 1/k term, a negative-feedback attenuator
around a differential-pair OTA gives (1 - k)/(1 + k), R1 and R2 are
two-MOSFET triode transresistors, and a replica mapper turns the
ground-referred VCTRL into the R1 gate voltage so that k follows its law at
every corner. The macro powers down to leakage when EN is low. Every block
is a hand-written SPICE subcircuit in `spice/`, sized from the gm/ID tables
in `doc/gmid/` that `tools/gmid.py` generates.

## 1. Block diagram

The signal path is pseudo-differential, with two equal halves that share the
bias block, VR and the mapper.

    INP --> prevga (P) --(2 copies)--> atten (P): ota + R1 + R2 --> OUTP
    INN --> prevga (N) --(2 copies)--> atten (N): ota + R1 + R2 --> OUTN
    VCTRL --> mapper --> VG1 (every R1), VG2 (every R2)
    IBIAS, EN --> bias --> 10 uA sinks, VR, x common-mode loop, enable

The mapper holds k at a floor of 0.20 above the end of the law, so the gain
stays flat and monotonic from VCTRL 1.0 V up to VDD, and the maximum gain is
the clamped one. The blocks are listed in the next table.

| Block  | File                  | Job |
|--------|-----------------------|-----|
| xres   | `spice/xres.spice`    | two-MOSFET triode transresistor |
| prevga | `spice/prevga.spice`  | common-gate input, R1 on x, follower and two gate batteries set by replica servos, two complementary copies |
| ota    | `spice/ota.spice`     | PMOS pair whose own drains close the attenuator loop, output copy through mirrors of gain 3 |
| atten  | `spice/atten.spice`   | ota with R2 on na and R1 on nb, pair gates ina and inb as pins; drawn in `layout/atten.py` (`doc/layout.rst`) |
| mapper | `spice/mapper.spice`  | ratio servo on triode replicas of R1 and R2, floor of k at 0.20 (`doc/mapper.rst`) |
| bias   | `spice/bias.spice`    | IBIAS mirrors with power-down, VR buffer, x common-mode loop (`doc/bias.rst`) |
| duilex | `spice/duilex.spice`  | top level |

## 2. Results

The table gives every row of the specification as the sign-off tool judged
it in the CI run (`.ci/run`) of commit b2cfea4 on a clean clone on this
machine. In every whole-circuit bench the attenuator is the netlist extracted
from its layout and every other block is its schematic, so each figure is
marked "extracted atten". The sign-off tool calls these figures schematic,
because not every cell is drawn. The worst corner is named.

| Row                  | Limit            | Worst            | Where         | Netlist          | Status |
|----------------------|------------------|------------------|---------------|------------------|--------|
| function_typical     | at least 24 dB   | 32.5 dB          | tt            | extracted atten  | met |
| function             | at least 24 dB   | 30.4 dB          | ff_hot        | extracted atten  | met |
| gain_range           | at least 24 dB   | 30.9 dB          | ss_hot        | extracted atten  | met |
| gain_range_mismatch  | at least 24 dB   | 25.8 dB          | tt sample 14  | extracted atten  | met |
| gain_monotonic       | 1                | 1                | all, 0 to VDD | extracted atten  | met |
| gain_range_stretch   | at least 30 dB   | 30.9 dB          | ss_hot        | extracted atten  | met (stretch) |
| bandwidth            | at least 150 MHz | 197.8 MHz        | ss_hot        | extracted atten  | met |
| thd                  | at most 2 %      | 0.19 %           | ss_cold       | extracted atten  | met |
| thd_mismatch         | at most 2 %      | 0.79 %           | tt sample 3   | extracted atten  | met |
| noise_stretch        | at most 10 pA/rtHz | 21.9 pA/rtHz   | tt            | extracted atten  | missed (stretch) |
| wake_up              | at most 200 ns   | 650 ns           | ss_cold       | extracted atten  | missed, pending |
| supply_enabled       | at most 1.25 mA  | 1.196 mA         | tt            | extracted atten  | met |
| supply_disabled      | at most 1 uA     | 0.35 uA          | tt, 85 C      | extracted atten  | met |
| stability            | at least 45 deg  | 61.9 deg         | ff_hot        | extracted atten  | met |
| start_up             | at most 5 %      | 0 %              | all           | extracted atten  | met |
| model_agreement      | at most 1 dB     | not measured     |               |                  | pending, no model yet |
| mapper_law (project) | at most 0.01     | 0.0084           | ff_hot        | mapper schematic | met |
| mapper_clamp (project) | at most 0.01   | 0.0013           | ss_hot        | mapper schematic | met |

The drawn attenuator is judged on its own in `signoff/atten.toml`, whose
last line in the same run was SIGNOFF PASS. It is given in the next table.

| Item                      | Result |
|---------------------------|--------|
| area                      | 1109.4 um2 (35.19 um by 31.52 um) |
| DRC, kit KLayout deck     | no error |
| LVS, netgen               | match |
| extracted wiring          | 98.3 fF, of which 12.1 fF on na and 11.6 fF on nb |
| atten_bandwidth (project) | 481 MHz worst (ss_hot), at least 400 MHz, extracted |
| planted layout fault      | caught by LVS |

The planted circuit fault (`tests/faults/mapper_floor_gate.patch`) was
caught by mapper_clamp in the same run. The whole CI run took 423 s (7.1
minutes) of wall time on 8 cores, and its longest single run was the stab
bench at ss_cold, 64 s.

At tt the gain runs from -28.0 dB at VCTRL 0 to +4.3 dB at VCTRL 1.0 V and
+4.3 dB at VDD (gainlaw, same run). The attenuator's differential loop gain is -1.2 dB
at VCTRL 0 and +4.3 dB at VDD at tt (stab), so it crosses 0 dB only at the high end
and at ss_hot, where its phase margin is at least 127 deg. The wake-up is
met at VCTRL 1.0 V (200 ns at tt) but not at VCTRL 0, where the mapper servo
settles slowly (`doc/failures/mapper-wake.rst`).

Everything that is not met or not built yet is listed in `signoff/pending`,
which CI prints. The design review and the test that covers each finding are
in `doc/design_review.rst`, and each design failure met so far has a note in
`doc/failures/`. The bandwidth breakdown is in `doc/bandwidth.rst`, the
crossings of the ranges in `doc/crossings.rst` and the mismatch analysis of
the gain range in `doc/mismatch.rst`.

The datasheet, with the figures at every corner, the typical curves and the
noise by contributor, is `doc/datasheet.rst`. The Python model of the gain
law, its parameters from block runs and its agreement with the transistors
are described in `doc/model.rst`.

## 3. Tools

The project needs the sign-off command `signoff`, which is installed on the
machine and judges every row. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list. It also needs ngspice 45, the IHP SG13G2 kit under
PDK_ROOT, KLayout, Magic and Netgen (which the sign-off command drives for
DRC, LVS and extraction), GNU make and Python 3.11 with the packages in
`requirements.txt` (gdstk draws the layout). `make layout-plot` also needs
the klayout Python module of $PYTHON_EXE.

## 4. Use

The following two commands set up and run the work on a fresh machine.

    make          # installs the Python packages, draws the attenuator, runs gainlaw, ac and supply at tt, prints the table
    make check    # pytest, then signoff run on every configuration in signoff/

`make layout` writes build/layout/atten.gds and `make layout-plot` redraws
doc/atten_layout.png. `make blocks` runs the mapper, pre-VGA and bias block
benches at tt, `make acnodes` the node-by-node response at ss_hot,
`make crossings` every block bench at the crossings of the ranges, and
`make gmid` regenerates the gm/ID table. `make model-sweeps` runs the model
bench at the five corners, the model's full control sweep from each corner's
parameters and the thd bench at five input levels (`doc/model.rst`),
`make plots` redraws the datasheet curves and `make noise-parts` splits the
noise by contributor. CI runs `.ci/run`, which installs
what it uses, calls `make check` and prints the pending list. The
specification asks for no digital logic, because EN is a static level.

| Folder           | Contents |
|------------------|----------|
| `spice/`         | one subcircuit a block |
| `bench/`         | ngspice decks, one a bench, and the shared bench harness |
| `layout/`        | gdstk script of the attenuator and its picture |
| `python/duilex/` | raw-file reader, the measurements that the benches call, the gain-law model and its bench |
| `tests/`         | pytest cases, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/`       | configurations, locked limits and pending list |
| `crossings/`     | configurations with the crossed corners, outside CI |
| `doc/`           | design review, block notes, failure notes, gm/ID table |
| `tools/`         | gm/ID table generator |
