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
| prevga | `spice/prevga.spice`  | common-gate input, R1 on x, follower and two gate batteries set by replica servos, two complementary copies; drawn in `layout/prevga.py` (`doc/layout.rst`) |
| ota    | `spice/ota.spice`     | PMOS pair whose own drains close the attenuator loop, output copy through mirrors of gain 3 |
| atten  | `spice/atten.spice`   | ota with R2 on na and R1 on nb, pair gates ina and inb as pins; drawn in `layout/atten.py` (`doc/layout.rst`) |
| mapper | `spice/mapper.spice`  | ratio servo on triode replicas of R1 and R2, floor of k at 0.20 (`doc/mapper.rst`) |
| bias   | `spice/bias.spice`    | IBIAS mirrors with power-down, VR buffer, x common-mode loop (`doc/bias.rst`) |
| bandgap | `spice/bandgap.spice` | current-mode bandgap on pnpMPA that sets VR to 0.280 V |
| duilex | `spice/duilex.spice`  | top level |

## 2. Results

The table gives every row as the sign-off tool judged it in the CI run
(`.ci/run`) of commit c4e99b1 on a clean clone on this machine, with the
specification folder beside it and an empty HOME. In every whole-circuit
bench the attenuator is the netlist extracted from its layout and every
other block is its schematic, so each figure is marked "extracted atten".
The sign-off tool calls these figures schematic, because not every cell is
drawn. The worst corner is named. The datasheet's sections 5 to 11 still
quote the earlier run of commit eb50c94 where section 12 does not replace
them.

| Row                  | Limit            | Worst            | Where         | Netlist          | Status |
|----------------------|------------------|------------------|---------------|------------------|--------|
| function             | at least 24 dB   | 31.7 dB          | every corner  | extracted atten  | met |
| gain_range           | at least 24 dB   | 31.0 dB          | ss_hot        | extracted atten  | met |
| gain_range_mismatch  | at least 24 dB   | 28.3 dB          | tt samples    | extracted atten  | met |
| gain_monotonic       | 1                | 1                | all, 0 to VDD | extracted atten  | met |
| gain_range_stretch   | at least 30 dB   | 31.0 dB          | ss_hot        | extracted atten  | met (stretch) |
| bandwidth            | at least 150 MHz | 238.0 MHz        | ss_hot        | extracted atten  | met |
| thd                  | at most 2 %      | 0.20 %           |               | extracted atten  | met |
| thd_mismatch         | at most 2 %      | 0.68 %           | tt samples    | extracted atten  | met |
| noise_stretch        | at most 10 pA/rtHz | 19.1 pA/rtHz   | tt            | extracted atten  | missed (stretch) |
| wake_up              | at most 200 ns   | 200 ns           | ss_cold, ss_hot | extracted atten | met, no margin |
| supply_enabled       | at most 1.25 mA  | 1.173 mA         | tt            | extracted atten  | met |
| supply_disabled      | at most 1 uA     | 0.35 uA          | tt, 85 C      | extracted atten  | met |
| stability            | at least 45 deg  | 55.8 deg         |               | extracted atten  | met |
| start_up             | at most 5 %      | 0 %              | all           | extracted atten  | met |
| model_agreement      | at most 1 dB     | 0.82 dB          |               | model against extracted atten | met |
| mapper_law (project) | at most 0.01     | 0.0074           | ff_hot, 1.26 V | mapper and bias schematic | met |
| mapper_clamp (project) | at most 0.01   | 0.0031           | ff_hot        | mapper and bias schematic | met |
| pre_pole (project)   | at least 450 MHz | 457.7 MHz        | ss_hot        | model            | met |
| loop_gain (project)  | at least 1       | 1.12             | ff_cold       | model            | met |
| supply_budget (project) | at most 1.20 mA | 1.173 mA       | tt            | extracted atten  | met |
| vr_drift, bias_wake, bias_wake_again, bandgap_margin (project) | 1 %, 40 ns, 40 ns, 45 deg | met | every corner | bias schematic | met |
| agc_step (project)   | at most 200 ns   | 100 ns           | four corners  | extracted atten  | met |
| overload_recovery (project) | at most 100 ns | 50 ns       | every corner  | extracted atten  | met |
| gain_range_margin (project) | at least 27 dB | 28.3 dB     | tt samples    | extracted atten  | met |
| gain_monotonic_mismatch (project) | 1     | 1                | tt samples    | extracted atten  | met |
| wake_margin, _mid, _again (project) | at most 150 ns | 200 ns | slow corners | extracted atten | missed, pending |
| gain_nominal (project) | at most 0.75 dB | 1.88 dB         | ss_hot        | extracted atten  | missed, pending |
| gain_supply (project) | at most 0.3 dB  | 0.89 dB          | tt            | extracted atten  | missed, pending |
| gain_mid_match (project) | sigma at most 0.8 dB | 1.12 dB  | tt samples    | extracted atten  | missed, pending |
| mapper_match (project) | sigma at most 0.025 | 0.047     | tt samples    | mapper and bias schematic | missed, pending |

The gain range under the 20 samples has a mean of 30.70 dB and a sigma of
1.70 dB (mean less three sigma 25.62 dB). VR comes from a bandgap reference
(`spice/bandgap.spice`, `doc/bias.rst`). The wake-up at every tone phase,
control and re-enable, and the node timeline, are in `doc/wake.rst`.

The drawn attenuator is judged on its own in `signoff/atten.toml`, whose
last line in the same run was SIGNOFF PASS. It is given in the next table.

| Item                      | Result |
|---------------------------|--------|
| area                      | 1430.9 um2 (45.39 um by 31.52 um) |
| DRC, kit KLayout deck     | no error |
| LVS, netgen               | match |
| extracted wiring          | 124.9 fF, of which 19.9 fF on na and 18.1 fF on nb |
| atten_bandwidth (project) | 759 MHz worst (ss_hot), at least 400 MHz, extracted |
| planted layout fault      | caught by LVS |

The three planted circuit faults were caught in the same run:
`tests/faults/mapper_floor_gate.patch` by mapper_clamp,
`tests/faults/prevga_bypass_x.patch` by pre_pole and
`tests/faults/ota_bias_half.patch` by loop_gain, the last two through
figures of the model. The last line was SIGNOFF PASS for the attenuator
and SIGNOFF OPEN for duilex, whose only failing rows are those in
`signoff/pending`. The whole CI run took 60.5 minutes of wall time and
333 minutes of CPU on 8 cores, which were shared during that run with other
simulations, so the 30-minute aim is missed. The new wake benches at four
tone phases (80 runs) carry most of the added time, and the sign-off's
spec check alone took 3102 s. The longest single run was not recorded.

At tt the gain runs from -27.0 dB at VCTRL 0 to +5.1 dB at VCTRL 1.0 V and
+5.4 dB at VDD (gainlaw, same run). The attenuator's differential loop gain
on the stab bench is +1.4 dB at VCTRL 0 and +6.9 dB at VDD at tt, and
-0.35 dB at VCTRL 0 at ff_cold, where the output conductance on na and nb
shunts R1 and R2. The lowest phase margin of any loop is the mapper servo's
at VDD at ff_hot (54.3 deg). The wake-up reads 150 or 200 ns at every corner
and both controls, and at four corners the tone settles between 150 and
200 ns, so the row is met with no margin (`doc/failures/mapper-wake.rst`).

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

The gain trim decoder trimreg (`rtl/trimreg.sv`) needs the logic tools of the
machine's EDA set: Icarus Verilog (iverilog and vvp) for its testbench,
Yosys for its netlist on the kit's standard cells, and OpenROAD with the
OpenROAD flow scripts under $FLOW_HOME (platform ihp-sg13g2), whose KLayout
DRC deck judges the routed block. `.ci/run` checks that each of them is
there.

## 4. Use

The following two commands set up and run the work on a fresh machine.

    make          # installs the Python packages, draws the attenuator and the pre-VGA, runs gainlaw, ac and supply at tt, prints the table
    make check    # pytest, then signoff run on every configuration in signoff/

`make layout` writes build/layout/atten.gds and build/layout/prevga.gds, and
`make layout-plot` redraws doc/atten_layout.png and doc/prevga_layout.png.
`make blocks` runs the mapper (law and wake-up), pre-VGA and bias block
benches at tt, `make acnodes` the node-by-node response at ss_hot,
`make crossings` every block bench at the crossings of the ranges, and
`make gmid` regenerates the gm/ID table. `make model-sweeps` runs the model
bench at the five corners, the model's full control sweep from each corner's
parameters and the thd bench at five input levels (`doc/model.rst`),
`make plots` redraws the datasheet curves, `make noise-parts` splits the
noise by contributor, `make wake-timeline` gives the settling of each node
after EN at the slow corners and `make supply-parts` the supply by block.
`make logic` synthesises trimreg and writes it as SPICE on the kit's cells,
`make logic-bench` runs its testbench and `make flow` takes it through the
OpenROAD flow at the slow and fast corners. CI runs `.ci/run`, which
installs what it uses, calls `make check` and prints the pending list.
`tools/run_times.py build/signoff/duilex` lists the longest simulation runs
of a sign-off.

| Folder           | Contents |
|------------------|----------|
| `spice/`         | one subcircuit a block |
| `bench/`         | ngspice decks, one a bench, and the shared bench harness |
| `layout/`        | gdstk scripts of the attenuator and the pre-VGA, and their pictures |
| `rtl/`, `tb/`    | the trim decoder in SystemVerilog and its Icarus testbench |
| `flow/`          | the decoder's OpenROAD flow settings, constraints and run script |
| `python/duilex/` | raw-file reader, the measurements that the benches call, the gain-law model and its bench |
| `tests/`         | pytest cases, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/`       | configurations, locked limits and pending list |
| `crossings/`     | configurations with the crossed corners, outside CI |
| `doc/`           | design review, block notes, failure notes, gm/ID table |
| `tools/`         | gm/ID table generator, Yosys netlist to SPICE, run times of a sign-off |
