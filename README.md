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

| Block  | File                  | Job |
|--------|-----------------------|-----|
| xres   | `spice/xres.spice`    | two-MOSFET triode transresistor |
| prevga | `spice/prevga.spice`  | common-gate input, R1 on x, follower and two gate batteries set by replica servos, two complementary copies |
| ota    | `spice/ota.spice`     | PMOS pair whose own drains close the attenuator loop, one mirrored output copy |
| atten  | `spice/atten.spice`   | ota with R2 on na and R1 on nb |
| mapper | `spice/mapper.spice`  | ratio servo on triode replicas of R1 and R2 (`doc/mapper.rst`) |
| bias   | `spice/bias.spice`    | IBIAS mirrors with power-down, VR buffer, x common-mode loop (`doc/bias.rst`) |
| duilex | `spice/duilex.spice`  | top level |

## 2. Results

The table gives every row of the specification as the sign-off tool judged
it in the CI run (`.ci/run`, `signoff run signoff/duilex.toml`) of commit
573a3dc on a clean clone on this machine. Every figure is from the schematic
with estimated wire loads (cw_*), since no block is drawn yet, and the worst
corner is named.

| Row                  | Limit          | Worst           | Where        | Status |
|----------------------|----------------|-----------------|--------------|--------|
| function_typical     | at least 24 dB | 33.3 dB         | tt           | met |
| function             | at least 24 dB | 30.8 dB         | ff_hot       | met |
| gain_range           | at least 24 dB | 30.8 dB         | ff_hot       | met |
| gain_range_mismatch  | at least 24 dB | 25.8 dB         | tt sample 8  | met |
| gain_monotonic       | 1              | 1               | all          | met |
| gain_range_stretch   | at least 30 dB | 30.8 dB         | ff_hot       | met (stretch) |
| bandwidth            | at least 150 MHz | 160.9 MHz     | ss_hot       | met |
| thd                  | at most 2 %    | 0.049 %         | ss_hot       | met |
| thd_mismatch         | at most 2 %    | 0.53 %          | tt sample 12 | met |
| noise_stretch        | at most 10 pA/rtHz | 21.7 pA/rtHz | tt          | missed (stretch) |
| wake_up              | at most 200 ns | 800 ns          | ss_cold      | missed, pending |
| supply_enabled       | at most 1.25 mA | 1.16 mA        | tt           | met |
| supply_disabled      | at most 1 uA   | 0.37 uA         | tt, 85 C     | met |
| stability            | at least 45 deg | 64.0 deg       | ss_hot       | met |
| start_up             | at most 5 %    | 0 %             | all          | met |
| model_agreement      | at most 1 dB   | not measured    |              | pending, no model yet |
| mapper_law (project) | at most 0.01   | 0.0064          | ff_hot       | met |

At tt the gain runs from -30.4 dB at VCTRL 0 to +2.4 dB at VCTRL 1.0 V at
1 MHz, and the supply current is 1.16 mA enabled and 0.04 uA disabled
(`make`). The disabled current is the larger of the VDD and VSS currents,
with IBIAS, the inputs and the loads connected as in operation. The
wake-up is met at VCTRL 1.0 V (250 ns at tt) but not at VCTRL 0, where the
mapper servo settles slowly (`doc/failures/mapper-wake.rst`).

Everything that is not met or not built yet is listed in `signoff/pending`,
which CI prints. The design review of the plan and the test that covers
each finding are in `doc/design_review.rst`, and each design failure met so
far has a note in `doc/failures/`.

## 3. Tools

The project needs the sign-off command `signoff`, which is installed on the
machine and judges every row. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list. It also needs ngspice 45, the IHP SG13G2 kit under
PDK_ROOT, GNU make and Python 3.11 with the packages in `requirements.txt`.

## 4. Use

The following two commands set up and run the work on a fresh machine.

    make          # installs the Python packages, runs gainlaw, ac and supply at tt, prints the table
    make check    # pytest, then signoff run on every configuration in signoff/

`make blocks` runs the mapper, pre-VGA and bias block benches at tt, and
`make gmid` regenerates the gm/ID table. CI runs `.ci/run`, which installs
what it uses, calls `make check` and prints the pending list.

| Folder         | Contents |
|----------------|----------|
| `spice/`       | one subcircuit a block |
| `bench/`       | ngspice decks, one a bench, and the shared bench harness |
| `python/duilex/` | raw-file reader and the measurements that the benches call |
| `tests/`       | pytest cases, with their inputs in `tests/cases/` |
| `signoff/`     | configuration, locked limits and pending list |
| `doc/`         | design review, block notes, failure notes, gm/ID table |
| `tools/`       | gm/ID table generator |
