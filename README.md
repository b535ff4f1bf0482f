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
(`.ci/run`) of commit 9aa8593 on a clean clone on this machine, with the
specification folder beside it and an empty HOME. It ended with exit 0:
SIGNOFF PASS for `signoff/atten.toml` and `signoff/prevga.toml`, and
SIGNOFF OPEN for `signoff/duilex.toml`, whose failing rows are all in
`signoff/pending`; 227 pytest cases passed. In every whole-circuit bench the
attenuator and the pre-VGA are the netlists extracted from their layouts
(capacitance only) and the mapper, bias block and bandgap are schematics,
which the Netlist column gives. The sign-off tool calls such figures
schematic, because not every cell is drawn. The worst corner is named.

| Row | Limit | Worst | Where | Netlist | Status |
|-----|-------|-------|-------|---------|--------|
| function | at least 24 dB | 31.37 dB | ss_hot | extracted atten and pre-VGA | met |
| gain_range | at least 24 dB | 30.85 dB | ss_hot | extracted atten and pre-VGA | met |
| gain_range_mismatch | at least 24 dB | 27.62 dB | tt, 20 samples | extracted atten and pre-VGA | met |
| gain_monotonic | 1 | 1 | every corner and sample | extracted atten and pre-VGA | met |
| gain_range_stretch | at least 30 dB | 30.85 dB | ss_hot | extracted atten and pre-VGA | met (stretch) |
| bandwidth | at least 150 MHz | 278.8 MHz | ss_hot | extracted atten and pre-VGA | met |
| thd | at most 2 % | 0.128 % | ss_hot | extracted atten and pre-VGA | met |
| thd_mismatch | at most 2 % | 0.51 % | tt, 20 samples | extracted atten and pre-VGA | met |
| noise_stretch | at most 10 pA/rtHz | 19.0 pA/rtHz | tt | extracted atten and pre-VGA | missed (stretch) |
| wake_up | at most 200 ns | 182.4 ns | ss_cold | extracted atten and pre-VGA | met |
| supply_enabled | at most 1.25 mA | 1.196 mA | tt | extracted atten and pre-VGA | met |
| supply_disabled | at most 1 uA | 0.42 uA | tt, 85 C | extracted atten and pre-VGA | met |
| stability | at least 45 deg | 48.6 deg | ff_cold (mapper VCTRL loop at 0.5 V) | extracted atten and pre-VGA | met |
| start_up | at most 5 % | 0 % | every corner | extracted atten and pre-VGA | met |
| model_agreement | at most 1 dB | 0.86 dB | ss_cold | model against extracted atten and pre-VGA | met |
| mapper_law (project) | at most 0.01 | 0.0073 | ff_hot, 1.26 V | mapper and bias schematic | met |
| mapper_clamp (project) | at most 0.01 | 0.0044 | ff_hot, 1.26 V | mapper and bias schematic | met |
| pre_pole (project) | at least 450 MHz | 561.9 MHz | ss_hot | model, extracted pre-VGA | met |
| loop_gain (project) | at least 1 | 1.13 | ff_cold | model, extracted atten | met |
| gain_nominal (project) | within 0.75 dB of -10.6 dB | 0.61 dB | ss_cold | extracted atten and pre-VGA | met |
| gain_supply (project) | at most 0.3 dB | 0.042 dB | tt | extracted atten and pre-VGA | met |
| supply_budget (project) | at most 1.20 mA | 1.196 mA | tt | extracted atten and pre-VGA | met |
| wake_up_45, wake_up_mid, wake_up_mid_45, wake_up_again (project) | at most 200 ns | 182.4, 182.4, 182.5, 199.4 ns | ss_cold, ss_cold, ss_cold, ss_hot | extracted atten and pre-VGA | met |
| agc_step (project) | at most 200 ns | 100 ns | tt, ss_hot, ff_cold, ff_hot | extracted atten and pre-VGA | met |
| overload_recovery (project) | at most 100 ns | 50 ns | every corner | extracted atten and pre-VGA | met |
| vr_drift, bias_wake, bias_wake_again, bandgap_margin (project) | 1 %, 40 ns, 40 ns, 45 deg | 0.46 %, 36.2 ns, 35.0 ns, 64.4 deg | ff_cold, ff_hot, ff_hot, ss_cold | bias schematic | met |
| flat_loss_150 (project) | at most 1.3 dB | 1.19 dB | ss_hot | extracted atten and pre-VGA | met |
| flat_peak_max, flat_peak_min (project) | at most 1 dB, 3 dB | 0.04 dB, 0.70 dB | ss_cold, ss_hot | extracted atten and pre-VGA | met |
| gain_range_margin (project) | at least 27 dB | 27.62 dB | tt, 20 samples | extracted atten and pre-VGA | met |
| gain_monotonic_mismatch (project) | 1 | 1 | tt, 20 samples | extracted atten and pre-VGA | met |
| trim_logic, trim_logic_checks (project) | 0 failures, 48 checks | 0, 48 | one run | decoder RTL, Icarus | met |
| trim_setup/hold_slow/fast (project) | at least 0 ns | setup 1.25, 1.69 ns; hold 2.38, 2.16 ns | slow, fast | routed decoder, OpenROAD | met |
| trim_route, trim_drc (project) | 0 | 0, 0 | one run | routed decoder | met |
| flat_loss_50 (project) | at most 0.5 dB | 0.64 dB | ff_hot | extracted atten and pre-VGA | missed, pending |
| wake_margin, _45, _mid, _mid_45, _again (project) | at most 150 ns | 182.4, 182.4, 182.4, 182.5, 199.4 ns | ss_cold, ss_hot | extracted atten and pre-VGA | missed, pending |
| gain_mid_match (project) | sigma at most 0.8 dB | 1.19 dB | tt, 20 samples | extracted atten and pre-VGA | missed, pending |
| mapper_match (project) | sigma at most 0.025 | 0.0401 | tt, 20 samples | mapper and bias schematic | missed, pending |

The gain range over the 20 samples has a mean of 30.77 dB and a sigma of
1.78 dB (mean less three sigma 25.4 dB). The wake-up is read on the
envelope of the tone from two runs 90 deg apart (`doc/wake.rst`). One run
of the three wake benches outside CI, at tt with 1.14 V and 85 C and at ss
with 1.26 V and 85 C, gave 176.2 ns and 200.3 ns worst; the second fails
wake_up by 0.3 ns after a 20 ns disable and stands in `signoff/pending`
(wake_up_supply_ends). The drawn attenuator (2025.7 um2,
atten_bandwidth at least 400 MHz) and the drawn pre-VGA (11573.1 um2, row
x_pole at least 450 MHz) each passed DRC with the kit's KLayout deck, netgen
LVS and extraction, and each caught its layout fault. The four planted
faults of duilex were caught.

The whole CI run took 2666 s (44.4 minutes) of wall time on 8 cores, and
84 single runs took over 120 s, so the limit of 120 s a run is not met.
The longest single run was the stab bench at tt (330.7 s); the stab bench
opens the mapper's loops (42 ac analyses a corner).
Benches that did not change ran about twice as long as in the CI run of
commit 7888a15 (startup 129 to 135 s then), so the machine was more heavily
loaded than then.
`tools/run_times.py build/signoff/duilex` lists the longest runs.

Everything that is not met or not built yet is listed in `signoff/pending`,
which CI prints. The design review and the test that covers each finding are
in `doc/design_review.rst`, and each design failure has a note in
`doc/failures/`. The datasheet is `doc/datasheet.rst`.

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
