# cuadra-window

cuadra-window is a window comparator for the differential current-sense signal of an industrial motor-drive chip. It raises ABOVE or BELOW within 20 ns when INP - INN leaves a band of +/-100 mV, and holds INBAND high while the signal lies inside. The band comes from a single OTA and is held over process and temperature by a replica loop, without trim. The IP is built on the SkyWater SKY130 1.8 V devices and works from 1.62 V to 1.98 V over -40 C to 125 C.

## Design

An NMOS LVT pair splits the tail current Ib into I1 and I2. Equal standard-threshold PMOS mirrors copy both currents, and NMOS mirrors ratioed 3:1 compare each copy with three times the other. Each PMOS mirror gate is held one NMOS gate-source voltage below its pair drain by a source follower, so the pair keeps its drain voltage, and its saturation, at the low supply, the cold corners and 1.3 V common mode. Node UP is sourced by a copy of I1 and sunk by three copies of I2, so it rises where I1 = 3 I2, and DN is its mirror image. Each edge therefore lies where one side carries three quarters of Ib.

That half-width follows 1/sqrt(un Cox), so a fixed Ib would let it drift. A replica pair, identical to the main pair and loaded by the same mirrors, is driven by the window voltage WINP - WINN = 100 mV. Its balance node X is the replica of UP. A five-transistor error amplifier compares X with VTRIP, the trip voltage of the first output inverter, and steers the current of the tail master diode whose gate VTG is shared by the replica and main tails. The main pair thus trips where the replica balances, at the window voltage, whatever the mobility and the device law.

```
  INP, INN ----> wc_core* ----- UP, DN ------> wc_out* ---> ABOVE, BELOW, INBAND
                    ^                           |   ^
                    | TAIL, VTG           VTRIP |   | READY, PDB
                    |                           v   |
  WINP, WINN --> wc_replica* ----- X -------> wc_ea |
                    ^                           |   |
                    +---------- VTG <-----------+   |
                    ^                           ^   |
                    | I0 into VTG               | PB|
  IBIAS, PD ----> wc_bias ----------------------+---+

  * drawn in Magic and simulated extracted
```

| Leaf | Contents | Layout |
|---|---|---|
| wc_core | main pair, level-shifted PMOS mirrors, NMOS 3:1 mirrors, feedforward capacitors from each pair drain to the opposite ratio diode | drawn |
| wc_replica | replica pair and its level-shifted mirrors to X, CX on X, tail master diode ND, main and replica tail sinks | drawn |
| wc_ea | five-transistor error amplifier with a PMOS LVT pair, output current into VTG | not drawn |
| wc_out | first inverters and their buffers, shorted trip reference with its power-down header, power-down pull-downs, INBAND hold, break-before-make output gates | drawn |
| wc_bias | IBIAS diode, PMOS bias master PB, I0 into VTG, READY detector, PD inverter and power-down switches | not drawn |

While VDD is within its operating range, the outputs are either right or all low at every instant, through wakes, jumps across the band, loss of bias and the 1 us power-up ramp of row startup. While VDD is below 1.62 V, on a slower power-up ramp, a droop or a brown-out, a flag can be wrongly high, so the flags must be ignored until the chip's own supply monitor reports VDD in range. READY gates all three and rises only after a settling time, from a timer capacitor charged by a PB copy, once the supply is good (above about one PMOS LVT and one NMOS threshold), IBIAS is present at its own diode, the tail master carries current and PD is low. While any of these is missing, and for the first part of the settling time, X is tied to VTRIP, so the error amplifier is balanced and the master current sits at I0, and all three outputs are low within 11.6 to 27.3 ns of a lost IBIAS over the locked corners (bias_loss_ns of the function testbench, the signoff run of signoff/window.toml on commit 8878573). A wake therefore starts the loop at I0, between the master currents that the corners need, and READY follows 1.2 to 1.5 us later (rows wake and cold_wake in the results below). INBAND's rising edge is held by a capacitor that a copy of the tail current discharges, so a jump across the band does not pass through an in-band reading while the far side's collapsing diodes catch up, and feedforward capacitors from each pair drain to the opposite ratio diode make the far side decide sooner. Its falling edge, which is the exit delay, passes through a single NOR gate. No two flags are ever high together: the output gates are break-before-make, so a side flag rises only after a buffered copy of INBAND has fallen, and the hold starts only once both side flags are low.

A Python model (cuadra_window/model.py) explains each threshold from the devices: an EKV law for the pair devices, the edge where one side carries three quarters of the tail, the replica loop that sets the tail current where the replica pair balances at the window voltage, and the terms that part the main threshold from the window voltage (the pair law of main against replica, the mirror ratios, the error amplifier's gain, the pair's common mode and the tail mirror's VDS). The model testbench fits it at every corner in CI from the devices of the netlist under test and compares its thresholds with the transistors' (row model_error, datasheet section "Threshold model").

Each leaf is an xschem schematic built from the kit's symbols, so junction areas come from the symbols. The schematic xschem/NAME.sch is typed out by scripts/schematic.py from the device table xschem/NAME.devices, which is a hand-written SPICE subcircuit with the reason for each size beside the device. Matched and ratioed devices are separate unit instances. The top level, spice/wc_top.spice, is hand-written SPICE.

wc_core, wc_replica and wc_out are drawn in Magic, each by a short script in layout/ that places the kit's devices and draws its own wiring (Layout document). The input pairs are common-centroid, the mirror and ratio units stand in rows in a common order with dummies at the ends, and the first inverters and the trip reference are drawn alike side by side. Each drawn block passes DRC and LVS in its own configuration with a function row on the block alone, and the window run simulates the three extracted together, with wc_ea and wc_bias as schematics with estimated wire loads. The nets between blocks carry route loads estimated from a floorplan of the top level (Layout document) until it is drawn.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | input | signal and reference, common mode 1.1 V |
| WINP, WINN | input | window voltage, 100 mV, with its common mode at INN's; with INN at 1.1 V it may sit 300 mV below to 300 mV above INN, the ends of the sweep (ss_cold, the worst corner, in the window common-mode run of the Characterisation document, extracted) |
| IBIAS | input | 10 uA nominal, 7 to 13 uA, pushed into the IP by a bench current; all outputs are low while it is absent |
| PD | input | power-down, active high |
| ABOVE | output | high while INP - INN > +Ve |
| BELOW | output | high while INP - INN < -Ve |
| INBAND | output | high while abs(INP - INN) < Ve |

All three outputs are low while PD is high or no tail current flows (READY low), so a state without bias never reads as in band.

## Results

Every figure below is a simulation of the whole circuit on transistors, with wc_core, wc_replica and wc_out extracted from their layouts (wiring capacitance to the substrate and between nets) and wc_ea and wc_bias as schematics with estimated wire loads. The rows are those of the specification and the project's own rows in signoff/window.toml, at the five corners of the sign-off (tt at 1.8 V and 27 C, ss at 1.62 V and -40 C or 125 C, fs and ff at 1.62 V or 1.98 V and 125 C, with the passives at their matching extremes).

<!-- results: written by scripts/results_table.py -->

Figures from the signoff run of signoff/window.toml on commit 8878573 (make signoff), with wc_core, wc_replica and wc_out extracted, with wc_core, wc_out, wc_replica extracted from their layouts and the other blocks as schematics.

| Row | Limit | tt | ss_cold | ss_hot | fs_hot | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|
| function_tt | <= 0 | 0 |  |  |  |  | wc_core, wc_out, wc_replica extracted |
| function | <= 0 | 0 | 0 | 0 | 0 | 0 | wc_core, wc_out, wc_replica extracted |
| thr_upper | >= 88 and <= 112 mV | 99 | 98.8 | 99.6 | 99.8 | 100 | wc_core, wc_out, wc_replica extracted |
| thr_lower | >= -112 and <= -88 mV | -98.8 | -98.4 | -99.2 | -99.6 | -99.8 | wc_core, wc_out, wc_replica extracted |
| thr_upper_sigma, sigma of 50 samples | <= 5 mV | 3.411 |  |  |  |  | wc_core, wc_out, wc_replica extracted |
| thr_lower_sigma, sigma of 50 samples | <= 5 mV | 3.145 |  |  |  |  | wc_core, wc_out, wc_replica extracted |
| drift_upper | >= -8 and <= 8 mV | 0.8 |  |  |  |  | wc_core, wc_out, wc_replica extracted |
| drift_lower | >= -8 and <= 8 mV | -0.8 |  |  |  |  | wc_core, wc_out, wc_replica extracted |
| delay_upper | <= 20 ns | 9.916 | 8.551 | 15.83 | 15.47 | 13.64 | wc_core, wc_out, wc_replica extracted |
| delay_lower | <= 20 ns | 10.16 | 8.934 | 16.16 | 15.68 | 13.8 | wc_core, wc_out, wc_replica extracted |
| loop_pm | >= 50 deg | 67.31 | 70.1 | 76.67 | 76.81 | 74.13 | wc_core, wc_out, wc_replica extracted |
| startup | <= 3 us | 1.908 | 2.167 | 2.059 | 1.973 | 1.651 | wc_core, wc_out, wc_replica extracted |
| supply_current | <= 300 uA | 266 |  |  |  |  | wc_core, wc_out, wc_replica extracted |
| model_error | <= 3 mV | 0.06395 | 0.1029 | 0.157 | 0.1171 | 0.02733 | wc_core, wc_out, wc_replica extracted |
| thr_upper_cm (stretch) | >= 88 and <= 112 mV | 99 | 98.8 | 99.6 | 99.8 | 99.8 | wc_core, wc_out, wc_replica extracted |
| thr_lower_cm (stretch) | >= -112 and <= -88 mV | -98.8 | -98.4 | -99.2 | -99.4 | -99.6 | wc_core, wc_out, wc_replica extracted |
| delay_upper_fast (stretch) | <= 10 ns | 9.916 | 8.551 | 15.83 (missed) | 15.47 (missed) | 13.64 (missed) | wc_core, wc_out, wc_replica extracted |
| delay_lower_fast (stretch) | <= 10 ns | 10.16 (missed) | 8.934 | 16.16 (missed) | 15.68 (missed) | 13.8 (missed) | wc_core, wc_out, wc_replica extracted |
| thr_upper_symmetric | >= 88 and <= 112 mV | 98.8 | 98.6 | 99.4 | 99.6 | 99.8 | wc_core, wc_out, wc_replica extracted |
| thr_lower_symmetric | >= -112 and <= -88 mV | -98.8 | -98.6 | -99.4 | -99.6 | -99.8 | wc_core, wc_out, wc_replica extracted |
| thr_upper_ibias | >= 88 and <= 112 mV | 98.8 | 98.4 | 99.2 | 99.6 | 99.6 | wc_core, wc_out, wc_replica extracted |
| thr_lower_ibias | >= -112 and <= -88 mV | -98.6 | -98.2 | -99 | -99.2 | -99.4 | wc_core, wc_out, wc_replica extracted |
| startup_ibias | <= 3 us | 2.285 | 2.556 | 2.49 | 2.406 | 1.995 | wc_core, wc_out, wc_replica extracted |
| startup_false_ibias | <= 0 | 0 | 0 | 0 | 0 | 0 | wc_core, wc_out, wc_replica extracted |
| ea_steering | <= 92 % | 73.48 | 57.28 | 88.15 | 88.19 | 89.76 | wc_core, wc_out, wc_replica extracted |
| pair_headroom_cm10 | >= 0 mV | 655.2 | 398.8 | 529.2 | 613.7 | 922.4 | wc_core, wc_out, wc_replica extracted |
| pair_headroom | >= 0 mV | 566.6 | 309.7 | 441.5 | 525.9 | 834.5 | wc_core, wc_out, wc_replica extracted |
| pair_headroom_cm13 | >= 0 mV | 388.8 | 131.5 | 265.5 | 349.8 | 658.3 | wc_core, wc_out, wc_replica extracted |
| tail_headroom | >= 0 mV | 150.8 | 80.98 | 198.7 | 193.3 | 234.5 | wc_core, wc_out, wc_replica extracted |
| ea_headroom | >= 0 mV | 442.9 | 130.4 | 307.2 | 103 | 236.2 | wc_core, wc_out, wc_replica extracted |
| pair_headroom_clear | >= 50 mV | 566.6 | 309.7 | 441.5 | 525.9 | 834.5 | wc_core, wc_out, wc_replica extracted |
| load_headroom | >= 0 mV | 248.4 | 370.5 | 144.3 | 69.62 | 80.54 | wc_core, wc_out, wc_replica extracted |
| follower_headroom | >= 0 mV | 1080 | 1235 | 895.9 | 841.5 | 866.2 | wc_core, wc_out, wc_replica extracted |
| sink_headroom | >= 0 mV | 387.5 | 63.34 | 379.1 | 432.9 | 759.3 | wc_core, wc_out, wc_replica extracted |
| inband_entry | <= 20 ns | 23.22 (missed) | 20.79 (missed) | 36.19 (missed) | 33.22 (missed) | 31.91 (missed) | wc_core, wc_out, wc_replica extracted |
| wake | <= 3 us | 1.258 | 1.288 | 1.415 | 1.452 | 1.211 | wc_core, wc_out, wc_replica extracted |
| cold_wake | <= 3 us | 1.259 | 1.288 | 1.415 | 1.451 | 1.212 | wc_core, wc_out, wc_replica extracted |
| startup_false | <= 0 | 0 | 0 | 0 | 0 | 0 | wc_core, wc_out, wc_replica extracted |
| ramp_false_samples, worst of 30 samples | <= 0 |  |  |  | 0 |  | wc_core, wc_out, wc_replica extracted |
| ramp_peak_samples, worst of 30 samples | <= 25 % |  |  |  | 15.4 |  | wc_core, wc_out, wc_replica extracted |
| supply_samples, worst of 30 samples | <= 300 uA | 284.6 |  |  |  |  | wc_core, wc_out, wc_replica extracted |
| startup_samples, worst of 30 samples | <= 3 us | 2.12 |  |  |  |  | wc_core, wc_out, wc_replica extracted |
| cold_wake_samples, worst of 30 samples | <= 3 us | 1.481 |  |  |  |  | wc_core, wc_out, wc_replica extracted |
| levelshift_core_pm | >= 45 deg | 50.94 | 53.43 | 55.62 | 57.03 | 51.44 | wc_core, wc_out, wc_replica extracted |
| levelshift_replica_pm | >= 45 deg | 56.87 | 59.12 | 60.06 | 60.89 | 55.99 | wc_core, wc_out, wc_replica extracted |
| levelshift_core_pm_schematic | >= 45 deg | 48.49 | 50.86 | 53.26 | 54.51 | 49.08 | schematic, wc_core and wc_replica with estimated wire loads |
| levelshift_replica_pm_schematic | >= 45 deg | 55.18 | 57.58 | 58.72 | 59.63 | 54.84 | schematic, wc_core and wc_replica with estimated wire loads |
| levelshift_replica_kick | <= 10 % | 0.0344 | 0.01558 | 0.2064 | 0.2286 | 0.3118 | wc_core, wc_out, wc_replica extracted |
| levelshift_core_kick | <= 10 % | 5.855e-06 | 3.27e-07 | 0.02031 | 0.02215 | 0.006215 | wc_core, wc_out, wc_replica extracted |
| levelshift_replica_kick_schematic | <= 10 % | 0.08269 | 0.01355 | 0.2314 | 0.2536 | 0.3984 | schematic, wc_core and wc_replica with estimated wire loads |
| levelshift_core_kick_schematic | <= 10 % | 8.095e-06 | 1.674e-07 | 0.01565 | 0.01812 | 0.004224 | schematic, wc_core and wc_replica with estimated wire loads |

<!-- end of results -->

In that run every binding row of the specification is met at every corner it names, with the three drawn blocks extracted, and so are the function rows and every project row but inband_entry (below). The threshold model agrees with the transistors within 0.16 mV at every corner (row model_error, worst at ss_hot). The slowest exit is 16.2 ns at ss_hot, which leaves 3.8 ns of the 20 ns limit. The thresholds lie between 98.2 and 100.2 mV in magnitude, also at 1.0 and 1.3 V common mode and at 7 and 13 uA of IBIAS. The supply current at tt is 266.0 uA, and 284.6 uA in the worst of 30 mismatch samples. The threshold testbench holds INN and the window at the common mode and moves INP, as in the static test of "Design of OTA-Based Window Comparator", section 4, and the symmetric rows move both inputs around 1.1 V.

The function row judges every instant of its sequence: direct jumps across the band to +/-150 mV and +/-115 mV, jumps from a settled +/-150 mV to just inside the far limit (-/+106 mV) and just beyond it (-/+113 mV), entries from +/-150 mV to +/-50 mV and across the band to -/+50 mV, PD released above the band after a long PD and below it after a short one, IBIAS removed and restored at +/-115 mV and removed at +/-86 mV, near each edge, and the two-sine segments of the same section. A high flag must be justified by the input within the last 20 ns, every side flag must follow within 20 ns, no two flags may ever be high together, and all three may be low only while the IP wakes. It counts no error at any corner. INBAND is given 40 ns there, because the row inband_entry holds its rise after every entry to 20 ns on its own. That row is missed: INBAND rises 20.8 to 36.2 ns after an entry over the locked corners, because its rise is held until the far side of a jump across the band has decided. The analysis and the attempts behind it are in the document "INBAND entry time". The start-up rows judge the supply ramp and both wakes, each with inputs above, below and inside the band, by the same rule from a supply of 0.4 V.

The stretch delay of 10 ns is missed at ss_hot, fs_hot and ff_hot, and at tt on the lower exit (10.2 ns). The stretch thresholds at 1.0 and 1.3 V common mode hold at every corner, because the level-shifted mirrors keep the main pair in saturation there (row pair_headroom_cm13, 131.5 mV at ss_cold). The headroom rows hold the margins of the operating-point table, and ea_steering holds the error amplifier's larger side under 92 % of its tail at 10 uA of IBIAS. The level-shift rows open each follower's local loop at its gate and hold its phase margin to 45 degrees on the schematic and extracted, and check that a kick into the closed loops dies away (document "Characterisation", section "Level-shift loops"). The ramp testbench finds no wrong flag over 30 mismatch samples at fs_hot, because X stays tied to VTRIP until the supply ramp is over and the loop then settles from I0 before READY (rows ramp_false_samples and ramp_peak_samples).

Rows that are not met yet, the cases that miss at the crossings outside the locked corners, and the parts not built yet are listed with their reasons in signoff/pending, which CI prints.

## Set-up and use

The project needs ngspice, xschem, Magic, Python 3 and the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`, which holds every figure to the specification and runs KLayout, Magic and netgen on the drawn blocks. The Python packages that the tests, the plots and the layout images import are in requirements.txt (`python3 -m pip install -r requirements.txt`, which .ci/run does itself), and `make layout-png` also needs KLayout's Python module in $PYTHON_EXE. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the open-items list, signoff/pending.

```
make          # netlists the leaves, draws the GDS, and runs the threshold, delay and function testbenches at tt
make layout   # the GDS of the drawn blocks, from their scripts, into build/gds
make check    # the test command: unit tests, then signoff run on each configuration in signoff/
```

`make` simulates the drawn blocks extracted, so it builds the GDS before it simulates. signoff sim prints a line of figures for each bench and corner (`threshold tt: vid_upper=0.099199, thr_upper_mv=99.199, ...`), then a line for each row, such as `row inband_entry, missed on the schematic: 22.3344 ns (at most 20) at tt` or `row thr_upper, met on the schematic: 99.1994 mV (at least 88, at most 112) at tt` ("on the schematic" because wc_ea and wc_bias are schematics; the drawn blocks are extracted all the same), and last `Not a sign-off.` with the folder of the runs. signoff sim does not read signoff/pending: a missed row that is not a stretch row, or a run that failed, makes it exit 1, and make stops with `make: *** [Makefile:NN: all] Error 1` (exit 2). While the row inband_entry is open, `make` ends so; a missed stretch row (delay_upper_fast and delay_lower_fast at tt) is printed as missed and does not fail it.

`make check` runs the unit tests first, and stops there if one fails. Then it runs every configuration in signoff/ at once (signoff/window.toml on all cores, each drawn block's on one core), each into build/signoff-NAME.log, and prints the logs one after another once all have ended. A log gives each check as `PASS`, `OPEN` or `FAIL` with how many of its items passed, lists each missed item with `[open: REASON]` where signoff/pending covers it, and ends with the verdict: SIGNOFF PASS, SIGNOFF OPEN (every miss is listed in signoff/pending), or SIGNOFF FAIL (a miss that is not listed, a check that could not run, or a row of signoff/pending under which nothing fails any more, which must then be removed). `make check` exits 0 when every log ends in SIGNOFF PASS or SIGNOFF OPEN, so an exit of 0 is not a sign-off: the last line of each log says which it is. .ci/run installs the Python packages, runs `make check`, prints signoff/pending under "open items (signoff/pending):" and exits with the status of `make check`.

The runs that take too long for CI are make targets, and each writes its tables into doc/ (Corner crossings, Characterisation).

```
make crossings     # the short testbenches at the crossings that the locked corners leave out
make levelshift    # the follower loops' margins and kicks on both views, at the locked corners and at ff, 1.98 V, -40 C
make mismatch      # 200 mismatch samples of the thresholds at tt, and 50 at sf
make delay-sweep   # exit delay against overdrive at tt and fs_hot
make delay-model   # the delay model fitted to that sweep, its table and plot
make window-cm     # thresholds against the window's and the inputs' common mode
make noise         # input-referred noise at both thresholds, an estimate from .noise (runs/records.toml)
make extracted-compare  # the rows moved by the drawn blocks, on the schematic and extracted
make layout-png    # the layout images of doc/: KLayout in $PYTHON_EXE renders, matplotlib in python3 draws
make model-records # the threshold model over temperature and common mode, its check against the transistors, and the yield
make power-down    # supply current in band and in power-down, with and without IBIAS, at every locked corner
make plots         # the datasheet curves: start-up, thresholds over the corners and against common mode
```

Every target that simulates builds the netlists and the GDS first. Outside CI a missed row does not stop a run half way: each target runs all its simulations, prints signoff sim's lines for each (window-cm's points write them into logs, below), and writes its table, with each missed figure marked "(missed)" and named in the table's note. Then:

- crossings, levelshift, mismatch, extracted-compare, noise and model-records fail (`make: *** [Makefile:NN: TARGET] Error 1`) if any of their runs missed a row that is not a stretch row, or failed.
- delay-sweep, power-down and plots hold their runs at conditions that the rows are not written for, so they ignore signoff sim's verdict (make prints `make: [Makefile:NN: TARGET] Error 1 (ignored)`) and fail only when a table or a figure cannot be made.
- window-cm, and the common-mode points of plots, run each point on its own, two at a time, into FOLDER.log beside the point's folder, and print `CORNER vcm=V window_offset=V: exit N` for each (N is 1 where a row missed or the run failed); those exits do not fail the target.
- delay-model reads $(RUNS)/delay_sweep and the yield of model-records reads $(RUNS)/mismatch_tt (RUNS is build/runs): where that run's spec/values.csv is missing, the target first makes the run as delay-sweep or mismatch would (the mismatch run takes about 20 minutes on three cores), and stops with "... was not written: the run failed, see its folder" if the run wrote no figures.
- A table that lacks a figure is still written, with the figure under "Not measured", and the target then fails; a run folder that cannot be read stops the target with run_tables.py's message and leaves the document as it was.

## Documents

The documents of the project are in doc/.

| Document | Contents |
|---|---|
| Datasheet | the reference manual: ports, operating conditions, electrical characteristics, threshold model, curves, power-down, faults and open items |
| Design review | findings of the design review, with the fix and the run that covers each |
| Operating points | headroom margins and loop operating point at every corner |
| Corner crossings | the crossings of supply, process, temperature and passives that the sign-off corners leave out |
| Characterisation | the follower loops' stability, mismatch of 200 samples, delay against overdrive and its model, the window's common mode, input noise, and the threshold model's records |
| Layout | the drawn blocks: floorplans, unit orders, size and wiring capacitance |
| Extracted against schematic | each row on the schematic and with the drawn blocks extracted |
| Design failures | design failures met, with cause and fix |
| Pair headroom at 1.3 V common mode | the attempts behind the open headroom row (in doc/attempts) |
| Pair headroom at the sf crossings | the attempts behind the two open crossing cases (in doc/attempts) |
| INBAND entry time | the analysis and attempts behind the open INBAND entry item (in doc/attempts) |

The topology follows "Design of OTA-Based Window Comparator" (section 1 and its equation 1), and the two-sine function test follows its section 4.
