# cuadra-window

cuadra-window is a window comparator for the differential current-sense signal of an industrial motor-drive chip. It raises ABOVE or BELOW within 20 ns when INP - INN leaves a band of +/-100 mV, and holds INBAND high while the signal lies inside. The band comes from a single OTA and is held over process and temperature by a replica loop, without trim. The IP is built on the SkyWater SKY130 1.8 V devices and works from 1.62 V to 1.98 V over -40 C to 125 C.

## Design

An NMOS LVT pair splits the tail current Ib into I1 and I2. Equal PMOS LVT mirrors copy both currents, and NMOS mirrors ratioed 3:1 compare each copy with three times the other. Node UP is sourced by a copy of I1 and sunk by three copies of I2, so it rises where I1 = 3 I2, and DN is its mirror image. Each edge therefore lies where one side carries three quarters of Ib.

That half-width follows 1/sqrt(un Cox), so a fixed Ib would let it drift. A replica pair, identical to the main pair and loaded by the same mirrors, is driven by the window voltage WINP - WINN = 100 mV. Its balance node X is the replica of UP. A five-transistor error amplifier compares X with VTRIP, the trip voltage of the first output inverter, and steers the current of the tail master diode whose gate VTG is shared by the replica and main tails. The main pair thus trips where the replica balances, at the window voltage, whatever the mobility and the device law.

```
  INP, INN ----> wc_core ------ UP, DN ------> wc_out ----> ABOVE, BELOW, INBAND
                    ^                           |   ^
                    | TAIL                VTRIP |   | READY, PDB
                    |                           v   |
  WINP, WINN --> wc_replica ------ X -------> wc_ea |
                    ^                           |   |
                    +---------- VTG <-----------+   |
                    ^                           ^   |
                    | I0 into VTG               | PB|
  IBIAS, PD ----> wc_bias ----------------------+---+
```

| Leaf | Contents |
|---|---|
| wc_core | main pair, PMOS diodes and mirrors, NMOS 3:1 mirrors |
| wc_replica | replica pair and its mirrors to X, CX on X, tail master diode ND, main and replica tail sinks |
| wc_ea | five-transistor error amplifier with a PMOS LVT pair, output current into VTG |
| wc_out | first inverters, shorted trip reference with its power-down header, power-down pull-downs, output gates |
| wc_bias | IBIAS diode, PMOS bias master PB, I0 into VTG, READY detector, PD inverter and power-down switches |

The outputs are either right or all low at every instant. READY gates all three and rises only after a settling time, from a timer capacitor charged by a PB copy, once the supply is good (above about one PMOS LVT and one NMOS threshold), IBIAS is present at its own diode, the tail master carries current and PD is low. While any of these is missing, X is held at VSS, the narrow-window side, and READY falls within about 20 ns, before the window can move. A wake therefore always starts the loop from its floor, and READY follows 1.2 to 1.5 us later. INBAND's rising edge is held by a capacitor that a copy of the tail current discharges, so a jump across the band does not pass through an in-band reading while the far side's collapsing diodes catch up. Its falling edge, which is the exit delay, passes through a single NOR gate.

Each leaf is an xschem schematic built from the kit's symbols, so junction areas come from the symbols. The schematic xschem/NAME.sch is typed out by scripts/schematic.py from the device table xschem/NAME.devices, which is a hand-written SPICE subcircuit with the reason for each size beside the device. Matched and ratioed devices are separate unit instances. The top level, spice/wc_top.spice, is hand-written SPICE.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | input | signal and reference, common mode 1.1 V |
| WINP, WINN | input | window voltage, 100 mV, with its common mode at INN's; with INN at 1.1 V it may sit 300 mV below to 110 mV above INN (ss_cold, the worst corner, in the window common-mode run of the Characterisation document) |
| IBIAS | input | 10 uA pushed into the IP by a bench current; all outputs are low while it is absent |
| PD | input | power-down, active high |
| ABOVE | output | high while INP - INN > +Ve |
| BELOW | output | high while INP - INN < -Ve |
| INBAND | output | high while abs(INP - INN) < Ve |

All three outputs are low while PD is high or no tail current flows (READY low), so a state without bias never reads as in band.

## Results

Every figure below is a simulation of the schematic with estimated wire loads, with every analog block as transistors. No block is drawn yet, so nothing here is extracted. The rows are those of the specification and the project's own rows in signoff/window.toml, at the five corners of the sign-off (tt at 1.8 V and 27 C, ss at 1.62 V and -40 C or 125 C, ff at 1.98 V and -40 C or 125 C, with the passives at their matching extremes).

<!-- results: written by scripts/results_table.py -->

Figures from the sign-off run of .ci/run (signoff run signoff/window.toml) on commit 90776a6.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|
| function_tt | <= 0 | 0 |  |  |  |  | schematic |
| function | <= 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| thr_upper | >= 88 and <= 112 mV | 100.3 | 99.6 | 101 | 99.8 | 101 | schematic |
| thr_lower | >= -112 and <= -88 mV | -100.3 | -99.6 | -101 | -99.8 | -101 | schematic |
| thr_upper_sigma, sigma of 50 samples | <= 5 mV | 3.86 |  |  |  |  | schematic |
| thr_lower_sigma, sigma of 50 samples | <= 5 mV | 4.032 |  |  |  |  | schematic |
| drift_upper | >= -8 and <= 8 mV | 1.396 |  |  |  |  | schematic |
| drift_lower | >= -8 and <= 8 mV | -1.396 |  |  |  |  | schematic |
| delay_upper | <= 20 ns | 10.33 | 7.284 | 15.39 | 7.207 | 15.38 | schematic |
| delay_lower | <= 20 ns | 10.33 | 7.286 | 15.39 | 7.278 | 15.38 | schematic |
| loop_pm | >= 50 deg | 70.05 | 77.89 | 72.4 | 70.95 | 68.03 | schematic |
| startup | <= 3 us | 1.822 | 1.726 | 1.975 | 1.597 | 1.341 | schematic |
| supply_current | <= 300 uA | 290 |  |  |  |  | schematic |
| model_error | <= 3 mV | not run | not run | not run | not run | not run | none |
| thr_upper_cm (stretch) | >= 88 and <= 112 mV | 100.4 | 99.4 | 101 | 99.8 | 101 | schematic |
| thr_lower_cm (stretch) | >= -112 and <= -88 mV | -100.4 | -99.4 | -101 | -99.8 | -101 | schematic |
| delay_upper_fast (stretch) | <= 10 ns | 10.33 (missed) | 7.284 | 15.39 (missed) | 7.207 | 15.38 (missed) | schematic |
| delay_lower_fast (stretch) | <= 10 ns | 10.33 (missed) | 7.286 | 15.39 (missed) | 7.278 | 15.38 (missed) | schematic |
| thr_upper_ramp | >= 88 and <= 112 mV | 100.4 | 102.2 | 101.2 | 99.8 | 101.2 | schematic |
| thr_lower_ramp | >= -112 and <= -88 mV | -100.2 | -98.6 | -100.8 | -99.6 | -100.8 | schematic |
| pair_headroom_cm10 | >= 0 mV | 563.2 | 234.9 | 451.4 | 707.7 | 936 | schematic |
| pair_headroom | >= 0 mV | 476 | 150.6 | 365.2 | 619.7 | 849.4 | schematic |
| pair_headroom_cm13 | >= 0 mV | 301.3 | 25.7 | 194 | 443 | 675.4 | schematic |
| tail_headroom | >= 0 mV | 185.8 | 115 | 233.1 | 152.1 | 272.3 | schematic |
| ea_headroom | >= 0 mV | 375.4 | 203.7 | 205.1 | 453.3 | 118.8 | schematic |

<!-- end of results -->

In that run every binding row on the transistors is met at every corner it names. The supply current at tt (290 uA) leaves 10 uA under the limit, and the slowest exit (15.4 ns at ss_hot) leaves 4.6 ns for the parasitics of the layout. The stretch delay of 10 ns is missed at tt, ss_hot and ff_hot. The model row has no figure, because the model is not built yet. The ramp rows hold the thresholds with INN tied at 1.1 V and INP ramped, as in the static test of "Design of OTA-Based Window Comparator", section 4, where the input common mode moves away from that of the window voltage. The headroom rows hold the margins of the operating-point table.

Rows that are not met yet, and the parts not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Set-up and use

The project needs ngspice, xschem, Python 3 and the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`, which holds every figure to the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the open-items list.

```
make          # netlists the leaves and runs the threshold, delay and function testbenches at tt
make check    # the test command: unit tests, then signoff run on each configuration in signoff/
```

The runs that take too long for CI are make targets, and each writes its tables into doc/ (Corner crossings, Characterisation).

```
make crossings     # the short testbenches at the crossings that the locked corners leave out
make mismatch      # 200 mismatch samples of the thresholds at tt, and 50 at sf
make delay-sweep   # exit delay against overdrive at tt and fs_hot
make window-cm     # thresholds against the window's and the inputs' common mode
```

## Documents

The documents of the project are in doc/.

| Document | Contents |
|---|---|
| Design review | findings of the design review, with the fix and the run that covers each |
| Operating points | headroom margins and loop operating point at every corner |
| Corner crossings | the crossings of supply, process, temperature and passives that the sign-off corners leave out |
| Characterisation | mismatch of 200 samples, delay against overdrive, and the window's common mode |
| Design failures | design failures met, with cause and fix |

The topology follows "Design of OTA-Based Window Comparator" (section 1 and its equation 1), and the two-sine function test follows its section 4.
