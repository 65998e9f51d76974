# ostium

ostium is one channel of a current-input, first-order sigma-delta converter for amperometric gas sensors, on IHP SG13G2. It digitises ±100 nA to 10 bits in an 8.2 ms conversion of 2048 cycles at 250 kHz, from an analog supply of 3.0 to 3.6 V and a logic supply of 1.08 to 1.32 V, over -40 to 85 C.

The comparator has hysteresis. It decides D(n) = sign(U(n-1) + D(n-1)·Δ) with Δ about 100 mV, so the two 125 nA reference sources switch only when the integrator leaves its band around the electrode potential, which cuts switching activity and kickback into the electrode. The hysteretic algorithm is the one of "A Multi-channel Femtoampere-sensitivity Conductometric Array for Biosensing Applications" (Gore et al., sections III and IV), and the current-input loop that holds the working electrode at a set potential follows "CMOS Electro-Chemical DNA-Detection Array with On-Chip ADC" (Heer et al.). The working electrode reaches the loop only through a 100 kΩ resistor and never sees a switched node. The integrator is never reset.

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
                  IBIAS 1 uA ── bias ── IOTA, ICMP, IFEED, VCP, VCN
```

| block | file | content |
|---|---|---|
| bias | blocks/bias.spice | NMOS diode for IBIAS, unit-device mirrors for the integrator (0.5 µA), comparator (0.25 µA) and the 125 nA feed, cascode gate lines |
| integrator | blocks/integrator.spice | PMOS-input folded-cascode OTA (tail 3.3 µA), Cint 2.5 pF and C_S 2 pF cap_cmim |
| iref_n | blocks/iref_n.spice | NMOS diode, sink and second output, each eight series segments of 1.2/28 µm |
| iref_p | blocks/iref_p.spice | PMOS diode and source, each eight series segments of 2.5/14 µm |
| switch_pair | blocks/switch_pair.spice | output and dump cascodes for each source, switches at their sources, level shifter 1.2 V to VDDA, drivers |
| comparator | blocks/comparator.spice | PMOS pair with a 3:1 cross-coupled load, current-starved gain stage and inverter, last inverter on VDDD |
| riso | blocks/riso.spice | four rhigh bars, 100 kΩ typical |
| ostium | blocks/ostium.spice | top level and wire loads; the kit flip-flop sg13g2_dfrbpq_1 with RESET_B tied to VDDD |

Every analog device is sg13_hv, sized from the gm/ID tables that `make gmid` writes into build/gmid (ostium/gmid.py).

### Ports

| port | kind | range | use |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog blocks |
| VDDD | supply | 1.08 to 1.32 V | flip-flop, last comparator inverter, level-shifter input |
| VSS | ground | 0 | one ground for both domains |
| IBIAS | current in | 1 µA | reference current, sunk into an NMOS diode |
| VINT | analog in | 1.5 V in every bench | electrode potential, OTA and comparator reference |
| WE | analog | VINT + Iin·R_ISO | working electrode |
| CLK | logic in | 250 kHz | 50 % duty |
| D | logic out | | latched decision, to the window counter |

## Results

Every figure below is from schematic netlists with estimated wire loads (no block is drawn yet), made by `make test`, that is `signoff run signoff/ostium.toml`, in a clean clone. Corners: tt (3.3 V, 27 C, VDDD 1.2 V), ss_cold (ss, 3.0 V, -40 C, passives wcs, VDDD 1.08 V) and ff_hot (ff, 3.6 V, 85 C, passives bcs, VDDD 1.32 V).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| conversion, 256-cycle window, \|error\| at -80 / 0 / +80 nA | ≤ 4 nA | 1.23 / 0.48 / 0.60 | 0.08 / 0.00 / 1.23 | 0.08 / 0.97 / 0.11 | conv |
| conversion_full, 2048 cycles at +50 nA | ≤ 4 nA | not met: the run times out | | | conv_full |
| OTA DC gain | ≥ 60 dB | 89.0 | 88.8 | 89.1 | ota |
| loop phase margin | ≥ 60 deg | 91.7 | 83.7 | 106.5 | ota |
| hysteresis Δ | 60 to 150 mV | 102.5 | 88.8 | 114.0 | cmp |
| I+ - I-, mean ± 3 sigma of 30 samples | within ±3 nA | -1.03 to +1.01 | -1.10 to +1.09 | -0.98 to +0.95 | iref |
| input current noise in 61 Hz, estimate from .noise | ≤ 15 pA rms | 10.2 | | | noise |
| analog power at 250 kHz, VDDA and IBIAS | ≤ 30 µW | 21.2 | | | power |
| steered charge error per pulse of 1 to 8 cycles (own row, review R1) | ≤ 2 fC | 0.12 | 0.33 | 0.11 | pulse |
| model against transistors | ≤ 2 nA | not built | | | |
| INL on the model (stretch) | ≤ 0.2 nA | not built | | | |
| window counter bench, reset, route and slack | | not built | | | |

The ota bench also prints the mid-band loop gain (11.5, 16.8 and 6.3 dB, that is gm·R_ISO of 2.1 at ff_hot) and the crossover (2.44, 2.93 and 2.02 MHz). The comparator's decision delay for 20 mV of overdrive is 323, 323 and 301 ns, and it draws 0.59 µA. The loop transients ran at 20 to 33 cycles a minute on one thread, so the 2048-cycle conversion would need about 75 minutes against signoff's 30-minute run limit. signoff/pending lists this and every other open item.

## Use

ostium needs `signoff`, the project's sign-off tool, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with the OSDI models of the kit at $PDK_ROOT/ihp-sg13g2, GNU make and Python 3 with NumPy and pytest.

The main job runs the whole converter at typical on -80, 0 and +80 nA and prints the rebuilt currents:

    make conv

The tests are the unit tests and `signoff run` on every configuration in signoff/, which is what CI runs:

    make test

A whole `make test` took 46 minutes on 8 cores, 30 of them the conv_full run that times out.

`make bench BENCH=ota CORNER=ss_cold` runs one bench at one corner, `make leadin` compares windows after 64 and 900 lead-in cycles of one run, and `make iref300` runs 300 mismatch samples of the reference imbalance.

## Simulation

Every bench starts from a DC operating point. The loop has no DC solution of its own, so the transient benches set OUT 0.25 V below VINT, give the flip-flop and the level shifter one state with `.ic`, and start SUM at the integrator's own equilibrium, which a unity-gain copy of the integrator finds in the same run (benches/loop_start.spice). Small-signal benches close the integrator's DC path with a 1e15 H bench inductor.

The loop transients (conv, conv_full, power) run through ostium/transient.py. ngspice 45 evaluates the kit's OSDI transistor models at the last Newton iterate even after it rejects a time step, so a diverged iteration at a latch edge stops a run with "timestep too small". The script runs the transient in pieces and starts a stopped piece again by `.ic` from the node voltages of its last accepted point, with the clock continued at that phase. Each result prints the number of restarts and the simulator's rate in cycles a minute. The failures met on the way are in doc/failures.md.

The noise figure is an estimate from `.noise`: ngspice has no periodic noise analysis and its devices are silent in transient. The bench reads the noise of the current into Cint in each switch state, averages the two spectra and weights them by the sinc² of a 2048-cycle conversion from 0.1 Hz to 1 MHz.

## Documents

- doc/design_review.rst: the review of the plan, with the bench or run that covers each finding.
- doc/review_runs.md: the runs for the review findings that CI does not make.
- doc/failures.md: design failures met, with cause and fix.
- signoff/pending: every row, part and fault not met or not built yet.
