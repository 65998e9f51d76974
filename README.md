# ostium

ostium is one channel of a current-input, first-order sigma-delta converter for amperometric gas sensors, on IHP SG13G2. It digitises ±100 nA to 10 bits in an 8.2 ms conversion of 2048 cycles at 250 kHz, from an analog supply of 3.0 to 3.6 V and a logic supply of 1.08 to 1.32 V, over -40 to 85 C.

The comparator has hysteresis. It decides D(n) = sign(U(n-1) + D(n-1)·Δ) with Δ about 100 mV, so the two 125 nA reference sources switch only when the integrator leaves its band around the electrode potential, which cuts switching activity and kickback into the electrode. The hysteretic algorithm is the one of "A Multi-channel Femtoampere-sensitivity Conductometric Array for Biosensing Applications" (Gore et al., sections III and IV), and the current-input loop follows "CMOS Electro-Chemical DNA-Detection Array with On-Chip ADC" (Heer et al.). The loop holds the working electrode at a set potential while its supplies are within their ranges, so the sensor never sees a switched node, and the electrode reaches the loop only through a 100 kΩ resistor. The integrator is never reset.

A conversion opens on a rising edge of D, runs at least N cycles and closes before the next rising edge. With D counted +1 high and -1 low, the input current is Iref·ΣD/N.

## Block diagram

```
  sensor                WE               SUM                                 OUT
  Iin || 5 nF ──────────o──[riso 100k]────┬───────(-) integrator OTA ─────────o──────┬─────(-) comparator ── CMP ── sg13g2_dfrbpq_1 ── D
  (bench)                                 │       (+) VINT                    │      │     (+) VINT       (VDDD)   (CLK, no reset)    │
                                          ├──────────||── Cint 2.5 pF ────────┘                                                       │
                                          ├── C_S 2 pF to VSS                                                                         │
                                          ├── +Iref  iref_p ──┐                                                                       │
                                          └── -Iref  iref_n ──┴── switch_pair (cascodes switched at their sources, level shifter) ────┘
                  IBIAS 1 uA ── bias_shared ── GB, GPB, VCP, VCN ── bias ── IOTA, ICMP, IFEED
```

| block | file | drawn | content |
|---|---|---|---|
| bias_shared | blocks/bias_shared.spice | layout/bias_shared.py | NMOS diode for IBIAS, the reference leg, the PMOS diode and the cascode gate lines VCN (IBIAS) and VCP, which one channel or several share |
| bias | blocks/bias.spice | layout/bias.py | the channel's own unit devices from GB and GPB: the integrator's 0.5 µA, the comparator's 0.25 µA and the 125 nA feed into iref_n, written as four separate units |
| integrator | blocks/integrator.spice | layout/integrator.py | PMOS-input folded-cascode OTA (tail 3.3 µA), Cint 2.5 pF and C_S 2 pF cap_cmim |
| iref_n | blocks/iref_n.spice | layout/iref_n.py | NMOS diode, sink and second output, each eight series segments of 1.2/28 µm |
| iref_p | blocks/iref_p.spice | layout/iref_p.py | PMOS diode and source, each eight series segments of 2.5/14 µm |
| switch_pair | blocks/switch_pair.spice | layout/switch_pair.py | output and dump cascodes for each source, switches at their sources, level shifter 1.2 V to VDDA, drivers |
| comparator | blocks/comparator.spice | layout/comparator.py | PMOS pair with a 4.3:1 cross-coupled load (0.3 µA tail), current-starved gain stage and inverter, last inverter on VDDD |
| riso | blocks/riso.spice | layout/riso.py | four rhigh bars, 100 kΩ typical |
| channel | blocks/channel.spice | layout/channel.py | the channel macro: every cell but bias_shared, and the kit flip-flop sg13g2_dfrbpq_1 with RESET_B tied to VDDD; FB is a pin of its own, and xschem/channel.sym is its symbol |
| ostium | blocks/ostium.spice | no | bias_shared beside one channel macro, with FB joined to OUT |
| window counter | rtl/window_counter.sv | flow/run.sh | SystemVerilog, D sampled on the falling CLK edge, windows of at least 2048 cycles, over-range after 4095 |

Every analog device is sg13_hv, sized from the gm/ID tables that `make gmid` writes into build/gmid (ostium/gmid.py).

### Ports

| port | kind | range | use |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog blocks |
| VDDD | supply | 1.08 to 1.32 V | flip-flop, last comparator inverter, level-shifter input |
| VSS | ground | 0 | one ground for both domains |
| IBIAS | current in | 1 µA | reference current, sunk into an NMOS diode |
| VINT | analog in | 1.1 to 2.0 V | electrode potential, OTA and comparator reference (1.5 V in the benches unless a row sets it) |
| WE | analog | VINT + Iin·R_ISO | working electrode |
| CLK | logic in | 250 kHz | 50 % duty |
| D | logic out | | latched decision, to the window counter |

The channel macro's own pins, with FB apart from OUT and the gate lines that bias_shared feeds, are in the datasheet's "Channel macro".

## Results

The figures below come from `bash .ci/run` in a clean clone of commit 476e904, run with an empty HOME, CI=true and nothing else on the machine. That is `signoff run` on every configuration in signoff/, which ended with SIGNOFF PASS for the converter, for the channel macro and for every drawn cell. In the converter's configuration the channel macro and bias_shared are the drawn leaves, and every converter bench simulates the macro's flat extraction beside bias_shared's extraction, with no estimated wire load left (marked M). The loop benches add the kit's inverter as the window counter's input load, from its SPICE. A row on a drawn cell alone is marked x, and a figure of the loop model is marked m. Corners: tt (3.3 V, 27 C, VDDD 1.2 V), ss_cold (ss, 3.0 V, -40 C, passives wcs, VDDD 1.08 V) and ff_hot (ff, 3.6 V, 85 C, passives bcs, VDDD 1.32 V). The datasheet (doc/datasheet.md) gives the same figures as minimum, typical and maximum.

| row | limit | tt | ss_cold | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| conversion, 256-cycle window, \|error\| at -80 / 0 / +80 nA | ≤ 4 nA | 0.08 / 0.00 / 0.11 | 0.08 / 0.00 / 0.77 | 0.08 / 0.00 / 0.11 | M | conv |
| conversion_full, 2048 cycles at +50 nA | ≤ 4 nA | 0.05 | | | M | conv_full |
| OTA DC gain | ≥ 60 dB | 89.0 | 88.8 | 89.1 | M | ota |
| loop phase margin | ≥ 60 deg | 89.5 | 81.3 | 104.7 | M | ota |
| hysteresis Δ | 60 to 150 mV | 109.4 | 91.1 | 122.8 | M | cmp |
| I+ - I-, mean ± 3 sigma of 30 samples | within ±3 nA | -0.98 to +1.04 | -1.06 to +1.13 | -0.92 to +0.97 | M | iref |
| input current noise in 61 Hz, estimate from .noise | ≤ 15 pA rms | 8.3 | | | M | noise |
| analog power at 250 kHz, VDDA and IBIAS | ≤ 30 µW | 22.3 | | | M | power |
| model against transistors at -80 / 0 / +80 nA | ≤ 2 nA | 0.00 / 0.00 / 0.17 | | | m, M | agreement |
| INL on the model with the charge per pulse, mean of 16 conversions (stretch) | ≤ 0.2 nA | 0.0084 | 0.0088 | 0.0063 | m | model |
| window counter bench, failures | 0 | 0 | | | RTL | logic |
| unknown outputs after reset | 0 | 0 | | | RTL | logic |
| route and DRC violations | 0 | 0 | | | routed block | flow |
| setup / hold slack, worst of slow and fast with 5 % derate | ≥ 0 ns | 1900.04 / 0.11 | | | routed block | flow |
| steered charge error per pulse of 1 to 8 cycles (own row, review R1) | ≤ 2 fC | 0.42 | 0.63 | 0.32 | M | pulse |
| Iref against IBIAS/8, mean ± 3 sigma of 30 samples (own row) | within ±2 % | -1.11 to +1.21 | -1.30 to +1.24 | -0.98 to +1.17 | M | iref |
| SUM - VINT at zero input, mean ± 3 sigma of 30 samples (own row) | within ±10 mV | -5.1 to +4.2 | -4.5 to +3.7 | -5.7 to +4.7 | M | ota † |
| Δ under mismatch, mean ± 3 sigma of 30 samples (own row) | 60 to 150 mV | 96.2 to 123.1 | 78.1 to 104.5 | 109.4 to 136.5 | M | cmp † |
| WE move from RSTN's fall through 1 ms low at +80 nA to the next window's close (own row, review R5) | ≤ 1 mV | 0.06 | | | M, RTL | conv_rstn |
| first window after that reset, \|error\| (own row, review R5) | ≤ 4 nA | 0.11 | | | M, RTL | conv_rstn |
| conversion offset on the model, mean ± 3 sigma of 30 samples (own row) | within ±1.5 nA | -0.49 to +0.52 | | | m, M | spread |
| conversion gain error on the model, mean ± 3 sigma of 30 samples (own row) | within ±2 % | -1.20 to +1.11 | | | m, M | spread |
| changes of D in the compared window, model against transistors, at -80 / 0 / +80 nA (own row) | ≤ 10 % | 0.0 / 0.0 / 0.0 | | | m, M | agreement |
| first window after 200 cycles at -150 / +150 nA, against the current R_ISO delivered (own row) | ≤ 4 nA | 0.16 / 0.27 | 0.27 / 0.18 | 0.06 / 0.25 | M | overload |
| changes of D while OUT is out of its band in that overload, -150 / +150 nA (own row) | 0 | | | 0 / 0 | M | overload |
| charge balance from the last rising edge of D before that overload to the close of the first window after it, against the mean applied input, -150 / +150 nA (own row, review V2) | ≤ 0.12 nA | 0.02 / 0.04 | 0.07 / 0.03 | 0.06 / 0.08 | M | overload |
| I+ - I- at VINT 1.1 / 2.0 V, mean ± 3 sigma of 30 samples (own row) | within ±3 nA | -0.98 to +1.04 / -0.98 to +1.04 | -1.06 to +1.13 / -1.06 to +1.13 | -0.92 to +0.97 / -0.92 to +0.97 | M | iref |
| Iref against IBIAS/8 at VINT 1.1 / 2.0 V, mean ± 3 sigma of 30 samples (own row) | within ±2 % | -1.11 to +1.21 / -1.11 to +1.21 | -1.30 to +1.24 / -1.30 to +1.24 | -0.98 to +1.17 / -0.98 to +1.17 | M | iref |
| OTA DC gain at VINT 1.1 / 2.0 V (own row) | ≥ 60 dB | 76.2 / 84.7 | 83.4 / 83.2 | 65.5 / 85.4 | M | ota |
| loop phase margin at VINT 1.1 / 2.0 V (own row) | ≥ 60 deg | 89.3 / 89.7 | 81.1 / 81.6 | 104.6 / 104.8 | M | ota |
| Δ at VINT 1.1 / 2.0 V, mean ± 3 sigma of 30 samples (own row) | 60 to 150 mV | 96.3 to 123.2 / 96.1 to 123.0 | 78.2 to 104.6 / 76.8 to 102.8 | 109.5 to 136.6 / 109.3 to 136.4 | M | cmp † |
| SUM - VINT at VINT 1.1 / 2.0 V, mean ± 3 sigma of 30 samples (own row) | within ±10 mV | -5.0 to +4.2 / -5.2 to +4.3 | -4.4 to +3.7 / -4.6 to +3.8 | -5.6 to +4.7 / -5.8 to +4.8 | M | ota † |

The 0.77 nA at ss_cold and +80 nA is the window error of a single 260-cycle window, whose charge balance gives 80.03 nA. One window can be off by up to one integrator step, (Iref + |Iin|)·Tclk, which is 0.80 nA in a window of 256 cycles. The charge balance takes Cint and the capacitance at SUM from the same run (2.752 and 2.323 pF at ss_cold, measured on the macro), and its remaining bound is at most 0.0007 nA in every conv run. The ota bench also prints the mid-band loop gain (11.5, 16.8 and 6.3 dB, that is gm·R_ISO of 2.1 at ff_hot) and the crossover (2.52, 3.01 and 2.08 MHz). The comparator's decision delay for 20 mV of overdrive is 385, 387 and 372 ns on the macro, and the comparator draws 0.68 µA (its own configuration at tt). The conv runs rebuilt -80.078, 0.000 and 79.887 nA at tt, and every loop run ended with no stray change of D and no flip rerun, with D high before the first rising CLK edge as the latches' initial state sets it. The whole conversion ran 2163 cycles at 64.1 cycles a minute, 34 minutes, beside the rest of the run, and the other loop runs went at 32 to 56 cycles a minute. The overload rows hold the first window after the return against the current that R_ISO delivered in it, because the 5 nF sensor gives back its overload charge through R_ISO over that window: against the base current itself that window is 9 to 35 nA off (datasheet, "Overload and recovery"). The integrator leaves its band in that overload only at ff_hot, so overload_hold runs there. Three planted faults were caught: iref_n_short_segment and iref_p_short_segment by iref_imbalance, through `make extract`, which draws the macro again from the faulted mirror, and logic_d_as_zero_one by logic_bench; iref_n_strap_short was caught by LVS and the iref_n row in iref_n's own configuration.

Against the clean-clone run of cc4c6d2, where the cells were extracted one by one and joined by estimated wire loads, these rows moved, each by less than its margin. The steered charge per pulse rose from 0.17, 0.41 and 0.08 fC to 0.42, 0.63 and 0.32 fC: the pulse bench now steps OUT across VINT so that the decision comes through the macro's own comparator and flip-flop, and the reference outputs SINK and SOURCE carry their drawn wiring (6.0 and 5.3 fF) in place of 8 fF estimates. The floorplan was mended once for this row, as doc/failures.md records. The 3 sigma spread of Iref against IBIAS/8 widened from -1.02 to +0.95 % to -1.30 to +1.24 %, and that of SUM - VINT narrowed from -7.6 to +7.2 mV to -5.8 to +4.8 mV. The decks now draw their mismatch on the macro's devices in another order, and a 3 sigma band of 30 samples carries about 13 % of sampling error. The spread of the model's conversion gain widened from -0.94 to +0.87 % to -1.20 to +1.11 %, with the block benches' draws. The loop phase margin fell by 0.3 to 0.4 deg at every corner, and the count of changes of D at 0 nA now agrees exactly with the model's. The whole conversion's error moved from 0.01 to 0.05 nA and the overload windows by up to 0.15 nA, within one integrator step of their windows. The other rows gave the earlier figures within their last printed digit or their sampling error.

Each drawn cell's own configuration passed DRC, LVS and its row at every corner, and the macro's configuration passed DRC, LVS, its LEF and its rows with bias_shared beside it.

| cell | area (µm²) | row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| channel | 32988 | analog power with bias_shared, ≤ 30 µW; coupling from the switching nets to SUM / OUT, ≤ 1 fF each | 22.3; 1.24 aF / 154 aF | | |
| integrator | 11321 | OTA gain alone, ≥ 60 dB | 89.0 | 88.8 | 89.1 |
| iref_n | 1817 | sink and second output against the diode, mean ± 3 sigma of 30 samples, within ±1.2 % | -0.90 to +0.77 | -0.97 to +0.84 | -0.84 to +0.73 |
| iref_p | 1257 | source against the diode, mean ± 3 sigma of 30 samples, within ±1.2 % | -0.52 to +0.54 | -0.58 to +0.60 | -0.48 to +0.49 |
| switch_pair | 1181 | steered charge error per pulse, ≤ 2 fC | 0.21 | 0.43 | 0.12 |
| comparator | 2390 | hysteresis Δ, 60 to 150 mV | 109.4 | 91.1 | 122.7 |
| bias_shared | 9504 | reference leg against IBIAS/4, mean ± 3 sigma of 30 samples, within ±1 % | -0.68 to +0.67 | -0.83 to +0.62 | -0.58 to +0.68 |
| bias | 6365 | feed against half the shared PMOS diode, mean ± 3 sigma of 30 samples, within ±1 % | -0.49 to +0.49 | -0.52 to +0.51 | -0.47 to +0.47 |
| riso | 270 | R_ISO, 60 to 160 kΩ | 99.98 | 145.2 | 65.65 |

The macro (191.5 × 171.5 µm) and bias_shared beside it take 42,492 µm² against the 50,000 µm² of the plan's budget, and the eight drawn cells inside them 34,105 µm².

Since the run of 476e904 bias and bias_shared have substrate tie rows in their NMOS stacks (doc/failures.md). Their areas and rows above, and the two totals, are from the clean-clone run of 0822021, in which the configurations of every drawn cell and of the macro ended SIGNOFF PASS; that run was stopped before the converter's configuration ended. The redrawn bias makes the extraction list the macro's devices in another order, so the fixed-seed mismatch draws of the converter's benches fall on other devices. The clean-clone run of 793a094, with the tie rows drawn and ICMP still routed 0.62 µm below OUT (3.12 fF between them in the merged extraction of `make extract`; 0.79 fF again since 0822021), gave every row of the converter's table within its last printed digit except these, each within its limit (tt, ss_cold, ff_hot at VINT 1.5 V): I+ - I- -0.92 to +1.04, -0.99 to +1.11 and -0.88 to +0.98 nA; Iref against IBIAS/8 -1.16 to +1.21, -1.35 to +1.22 and -1.04 to +1.18 %; SUM - VINT -4.9 to +4.7, -4.3 to +4.2 and -5.5 to +5.3 mV; Δ under mismatch 96.2 to 122.6, 78.2 to 104.1 and 109.4 to 135.9 mV; the same four rows at VINT 1.1 and 2.0 V alike, the widest SUM - VINT being -5.6 to +5.4 mV at ff_hot and 2.0 V; INL 0.0088, 0.0088 and 0.0077 nA; and 1.94 % between the model's and the transistors' changes of D at 0 nA. Its two spread rows gave no figure, because the passives bench found no operating point in one sample of 30 (doc/failures.md). With the comparator's starting guesses following OUT's side of VINT, `signoff sim signoff/ostium.toml spread --corner tt --samples 30 -j 8` on the netlist of 0822021 ran every sample: offset -0.46 to +0.52 nA and gain error -1.20 to +1.17 %, mean ± 3 sigma, within ±1.5 nA and ±2 %.

## Use

ostium needs `signoff`, the project's sign-off tool, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with the OSDI models of the kit at $PDK_ROOT/ihp-sg13g2, KLayout, Magic and Netgen, Icarus Verilog, the OpenROAD flow scripts at $FLOW_HOME with Yosys and OpenROAD, GNU make and Python 3 with NumPy and pytest. `make plots` also needs Matplotlib.

The main job runs the whole converter at typical on -80, 0 and +80 nA and prints the rebuilt currents:

    make conv

The tests are the unit tests and `signoff run` on every configuration in signoff/, which is what CI runs:

    make test

A whole `bash .ci/run` took 64 minutes (1:03:34) in the clean-clone run of 476e904 on 8 cores, and 8.3 CPU-hours (29,509 s of user and 333 s of system time, 7.8 cores on average, from `/usr/bin/time -v`). The converter's configuration took 62 minutes of it, and the drawn cells' and the macro's configurations ran beside it in its first 16 minutes. The whole conversion starts with the converter's first runs and ran 2163 cycles at 64.1 cycles a minute, faster than the 58.7 of the run of cc4c6d2, where the cells were extracted one by one: the macro's merged extraction holds 140 devices. The time went up because the block benches now solve the whole macro in every run. Summed over runs, ota took 129 minutes (279 runs), cmp 101 (273 runs), the spread bench's 30 samples 59, the model 25, pulse 11 and iref 10, beside 85 minutes for the nine conv runs, 80 for the six overload runs, 59 for the three agreement runs, 34 for the whole conversion and 15 for conv_rstn. The agreement runs repeat the tt conv runs, because the specification's table holds the conversion and the model's agreement on two benches and signoff's benches share no results. The run of cc4c6d2 took 41:23 and 5.4 CPU-hours. A machine with 2 cores must run the same 8.3 CPU-hours, which does not fit CI's 120 minutes. The clean-clone run of 793a094 took 2:32:13 on 8 cores of a slower machine, with 71,163 s of user time. On that machine the pulse bench at tt (`signoff sim signoff/ostium.toml pulse --corner tt`) took 274 s on the netlist of 793a094 and 284 s on that of 9c52871, run side by side, so the tie rows did not slow the benches; such a machine does not fit CI's 120 minutes either. The mismatch rows of the electrode offset and the hysteresis now take their figures from short benches of their own: benches/offset.sp solves one macro's operating point in the mid arrangement of the ota bench, and benches/trip.sp is the cmp bench's triangle alone, with the same macro and so the same mismatch draws. The whole ota and cmp decks run at the nominal draws only, for the gain, stability, delay and kickback, and the model's block benches take the trip points from the trip deck. At nominal the two short benches print the whole decks' offsets and Δ to the printed digits at tt, ss_cold and ff_hot (`signoff sim signoff/ostium.toml offset --corner tt,ss_cold,ff_hot --samples 0`, and trip likewise), and four trip samples at ss_cold gave the cmp samples' Δ of the run of 793a094 within 0.2 µV. No whole CI run has been made with them yet, so the CI time of this layout is not known. † The mismatch rows marked so now read the offset and trip benches; their figures in the tables come from the whole ota and cmp decks in the run of 476e904. The trip bench takes the cmp bench's draws, and the offset bench's one macro takes other draws than the ota bench's mid copy: its 30 samples at ss_cold and VINT 2.0 V gave a mean of +0.67 mV and a sigma of 1.85 mV, -4.9 to +6.2 mV (`signoff sim signoff/ostium.toml offset --corner ss_cold --at vint=2.0 --samples 30`), against -4.6 to +3.8 mV from the ota bench. Over all nine settings (`signoff sim signoff/ostium.toml offset --corner tt,ss_cold,ff_hot --at vint=1.1,1.5,2.0 --samples 30 -j 8`, 395 s of user time for the 270 runs) every sample converged, and the widest was -5.5 to +7.2 mV at ff_hot and 2.0 V, within ±10 mV.

The datasheet is doc/datasheet.md.

`make bench BENCH=ota CORNER=ss_cold` runs one bench at one corner without mismatch, `make leadin` compares windows after 64 and 900 lead-in cycles of one run, `make iref300` runs 300 mismatch samples of the reference imbalance, and `make crossings` runs each block's shortest bench and the loop at the crossings of the specification's ranges (benches/crossings.toml). `make vint` runs the loop at -80 and +80 nA at both ends of the electrode potential range at every corner, `make loopspread` runs 10 mismatch samples of the transistor loop at 0 and +80 nA beside the model's spread bench, `make overload300` runs the overload bench at ±300 nA, which takes the integrator out of its band at tt and ss_cold, and `make overload_long` holds ±300 nA for 1000 cycles on the transistor loop and on the model and runs the model's over-range case at both ends of the VINT range. `make headroom` prints vds − vdsat of the devices that bound the VINT range, over VINT at the three corners. `make flow` takes the window counter through the OpenROAD flow and prints its violations and slack, and `make plots` runs the benches behind the datasheet's plots.

## Model and logic

The loop model (ostium/model.py) steps the loop one clock cycle at a time with three node equations for WE, SUM and OUT, solved exactly over each part of a cycle, the comparator's two trip points and its delay on OUT's ramp, I+ and I− as separate currents switched a steering delay after the CLK edge, the load at OUT, OUT's swing limits, the OTA's offset with its even-order term at the loop's SUM swing, the net charge of each steered pulse, and a seeded input noise sized from the noise bench. With OUT at a limit the OTA no longer moves it, so SUM runs away until R_ISO carries Iref and the electrode drifts with the rest of the input. Its `model` bench measures every parameter at the corner in hand by running the project's own block decks on the same netlist (iref, cmp, ota, noise, pulse, benches/model/passives.sp for R_ISO, OUT's load and swing, the OTA's even-order term, the comparator's delay on a ramp and the steering delay, and benches/model/capacitances.sp for Cint and the capacitance at SUM on the macro), then prints the INL from the mean of 16 conversions at 101 inputs and checks that inputs of ±130, ±150 and ±200 nA report over-range. The `agreement` bench runs the transistor loop, starts the model from the transistors' integrator and electrode state at the window's opening, and compares the two rebuilt currents and the two counts of changes of D in the window. Its model side runs without input noise, as the transistor transient has none. The `spread` bench gives the conversion's offset and gain error under mismatch, without the pulse bench, whose charge moves the offset by 2 to 15 pA.

The `logic` bench drives the window counter in Icarus with the model's D records for constant inputs, over-range cases and a reset in mid-conversion, and compares every report with the window rules of ostium/reconstruct.py, which the model and the reconstruction share. It also counts unknown outputs after reset. The `conv_rstn` bench (ostium/reset.py) runs the transistor loop at +80 nA and then drives the counter's RTL in Icarus with that run's D and RSTN low for 1 ms in mid-window. RSTN reaches only the counter and the counter only listens to D, so the two runs in sequence are the run of the whole channel. It prints how far WE moves from RSTN's fall to the close of the next window, and that window's current. The `flow` bench runs flow/run.sh, which takes the counter through the stock OpenROAD flow with its slow and fast corners and checks the result's DRC and timing at each corner with a 5 % derate.

## Simulation

Every bench starts from a DC operating point. The loop has no DC solution of its own, so the transient benches set OUT 0.25 V below VINT, give the flip-flop and the level shifter one state with `.ic`, and start SUM at the integrator's own equilibrium (benches/loop_start.spice, benches/loop_latches.spice). The loop driver finds that equilibrium first, in a short run of the same instance with a 1 kΩ bench resistor from OUT to SUM and a bench current source on SUM that cancels the current the OTA would otherwise carry, so a mismatch sample starts from its own OTA offset and a loop bench can run samples. The benches reach the macro's inner nets by the names of its flat extraction (v(xdut.xchannel.xff_net5)), and an element of a bench reaches an inner net by the same dotted name, as the equilibrium run's resistor reaches SUM. A loop run fails when ngspice reports an `.ic` or `.nodeset` on a node that the netlist lacks, and a conv run fails when D is low before the first rising CLK edge, where the latches' initial state sets it high (d_start_v). tests/test_blocks_on_macro.py checks every inner name that a deck uses against the channel's flat names. Small-signal benches close the integrator's DC path with a 1e15 H bench inductor, and the block benches hold OUT, D or SUM with ideal sources where the macro would otherwise fight them (the benches' comments say which).

The loop transients (conv, conv_full, conv_rstn, power, agreement, overload) run through ostium/transient.py. Every bench takes the electrode potential as a parameter (`{vint}` in the decks, SIGNOFF_VINT in the loop driver), 1.5 V unless a row sets it. The overload bench steps the sensor current source as a piecewise linear source, which the loop driver continues across its pieces. A conv run prints the charge balance of its window, the rebuilt current with the charge left on Cint, on the capacitance at SUM and on the electrode added back, with Cint and the capacitance at SUM measured by the capacitances bench (benches/model/capacitances.sp) on the macro, the same netlist and corner, so the capacitance at SUM holds R_ISO's body, the switch_pair's output drains, the OTA's input and the SUM track, and the bound that the capacitances' mismatch leaves on it. ngspice 45 evaluates the kit's OSDI transistor models at the last Newton iterate even after it rejects a time step. A diverged iteration at a latch edge then stops a run with "timestep too small", and in a quiet half cycle it can settle the decision flip-flop's master latch in its other state. The script runs the transient in pieces and starts a stopped piece again by `.ic` from the node voltages of its last accepted point, with the clock continued at that phase. D may change only within 100 ns after a rising CLK edge. A stretch in which it changes anywhere else is run again from the last point clear of an edge before the change, with the next tighter attempt, and a run in which such a change is left fails. The first attempt uses gear, reltol 1e-4, a 1 fC charge tolerance and a 40 ns step ceiling, and the reruns use 0.1 fC. A run ends once its windows have closed. Each result prints its restarts, flip reruns, stray changes of D, time points, simulator seconds and cycles a minute, and the script prints its progress to standard error. The option study behind these settings is in doc/review_runs.md, and the failures met on the way are in doc/failures.md.

The noise figure is an estimate from `.noise`: ngspice has no periodic noise analysis and its devices are silent in transient. The bench reads the noise of the current into Cint in each switch state, averages the two spectra and weights them by the sinc² of a 2048-cycle conversion from 0.1 Hz to 1 MHz.

## Layout

Each drawn cell has one KLayout script in layout/ that places the kit's PCells (library SG13_dev) and wires them with straight metal. `make layout` writes build/layout/CELL.gds, and `make figures` draws doc/figures/CELL.png from it. No GDS is committed.

| cell | matching |
|---|---|
| iref_n | the 24 segments of diode, sink and second output in one stack, ordered DSTTSD four times, so the three devices share their centroid; a shorted dummy row at each end |
| iref_p | the 16 segments of diode and source ordered DSSD four times, with dummy rows at the ends |
| integrator | input pair as dummy, ABBA three times, dummy, in its own n-well on TAIL; folding sinks, cascodes and PMOS loads side by side; Cint and C_S each one cmim plate with the top plate on SUM |
| switch_pair | each cascode pair as dummy, output, dump, dummy at one pitch and in one orientation; each switch in line with its cascode and strapped to its source in Metal1, its gate leaving on the other side; the input inverter's PMOS in a VDDD well of its own |
| comparator | input pair as dummy, A B B A, dummy; the hysteresis load in one row as dummy, cR cL dL dR cL cR, dummy, so each device kind shares its centroid; LEFT and RIGHT tracks at least 1.5 µm apart |
| bias_shared | the eight diode units and the two reference units in one NMOS row as dummy, D D R \| D D D D \| R D D, dummy, so both share the row's centroid, with a substrate tie row in each marked gap; the eight PMOS diode units in one row between dummies, with well ties along the row above and below; ties at a unit's ends would not reach the middle of a 90 or 96 µm unit |
| bias | the four integrator and two comparator units in one NMOS row as dummy, I C I \| I C I, dummy, with a substrate tie row in the marked gap; the four feed units in one PMOS row between dummies; the gate lines at the same places as in bias_shared, so the two cells abut |
| riso | the four bars side by side at one pitch, with a bar at each end shorted to VSS as a dummy, so the outer bars etch like the inner ones |
| channel | none of its own: the cells keep their matching, and the floorplan below keeps SUM, OUT, SINK and SOURCE short and clear of switching nets |

layout/channel.py draws the channel macro. It places the seven analog cells from their own GDS and the kit's sg13g2_dfrbpq_1 from the kit's standard-cell GDS, wires them with straight Metal4 and Metal5 over the cells, and writes the macro's LEF abstract (build/layout/channel.lef) beside its GDS. The bias sits at the bottom edge, so bias_shared placed below the macro meets its Metal2 gate lines at the same x. The integrator is above the bias with its capacitors low, and a column on the right holds the comparator with the flip-flop beside its output, iref_p and iref_n, and switch_pair right above the two mirrors, mirrored so that SUM leaves towards the integrator and D towards the logic edge. R_ISO sits between the integrator and switch_pair on the SUM track.

- SUM is one Metal4 track from switch_pair to the integrator's SUM column, with R_ISO on it. Only quiet lines cross it, on Metal5, and it runs nowhere near CLK, D, CMP, the switch gate lines or the flip-flop.
- OUT leaves the integrator at its top and reaches the comparator's input from the left, away from CMP, D and the flip-flop.
- SINK and SOURCE run about 25 µm from the mirrors' top edges into switch_pair. With the mirrors at the bottom of the column, as first drawn, they ran some 120 µm and the steered charge per pulse rose from 0.17 to 1.13 fC (doc/failures.md).
- The gate lines and the bias outputs IOTA, ICMP and IFEED run in the gap between the integrator and the right column, clear of every switching net.

The coupling bench (ostium/coupling.py) sums the extracted capacitance from each switching net to SUM and to OUT, and signoff/channel.toml holds both totals to 1 fF beside the power row.

Each drawn cell has a configuration of its own (signoff/CELL.toml, kind analog, the three corners) with DRC, LVS, extraction and a row on that block alone, and signoff/channel.toml checks the macro's DRC, LVS and LEF with bias_shared beside it. In signoff/ostium.toml the macro and bias_shared are the drawn leaves, and the macro's flat extraction is what every converter bench simulates. Its net names are the schematic's, with a cell's inner nets named as x1_n (xswitch_pair_shifta, xff_net5), which is how the benches' `.ic` and `.nodeset` reach them. Magic writes every finger as a device of its own, which turns the macro's 140 devices into 269, so `make extract` merges parallel fingers back into the schematic's devices (ostium/merge.py) and keeps every wiring capacitance, and the converter's benches simulate that netlist. Units that the schematic writes as separate instances (the bias's four feed units, the comparator's input and load units) stay separate devices, so each keeps a mismatch draw of its own.

## Documents

- doc/datasheet.md: the datasheet, with its plots (`make plots`, doc/plots.py).
- doc/design_review.rst: the review of the plan, with the bench or run that covers each finding.
- doc/review_runs.md: the runs for the review findings that CI does not make.
- doc/failures.md: design failures met, with cause and fix.
- doc/figures: pictures of the drawn cells, made by `make figures`, and the datasheet's plots, made by `make plots`.
- signoff/pending: every row, part and fault not met or not built yet.
