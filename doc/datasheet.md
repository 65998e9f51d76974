# ostium datasheet

ostium is one channel of a current-input, first-order sigma-delta converter with a hysteretic comparator, for amperometric gas sensors on IHP SG13G2. It converts ±100 nA to 10 bits in 8.2 ms (2048 cycles at 250 kHz) and holds the working electrode at a set potential while its supplies are within their ranges, so the sensor never sees a switched node. The channel contains the analog loop and a SystemVerilog window counter. Offsets and gain are untrimmed.

The sensor current flows through a 100 kΩ rhigh resistor (R_ISO) into the summing node SUM of an integrator, which holds SUM at VINT. Each cycle, one of two 125 nA reference sources (Iref) removes charge from the 2.5 pF integrating capacitor, a 200 mV step. The comparator decides D(n) = sign(U(n−1) + D(n−1)·Δ) with Δ about 100 mV, so the sources switch only when the integrator output U leaves its band. The hysteretic decision follows "A Multi-channel Femtoampere-sensitivity Conductometric Array for Biosensing Applications" (Gore et al., sections III and IV), and the current-input loop follows "CMOS Electro-Chemical DNA-Detection Array with On-Chip ADC" (Heer et al.).

A conversion opens on a rising edge of D, runs at least 2048 cycles and closes on the next rising edge, which opens the next conversion. With D counted +1 high and −1 low, the input current is

    Iin = Iref · ΣD / N

and one LSB of a 2048-cycle conversion is 0.12 nA, since one decision that changes moves ΣD by 2.

## Block diagram

```
  sensor               WE               SUM                               OUT
  Iin || 5 nF ─────────o──[R_ISO 100k]───┬──────(-) integrator OTA ────────o─────(-) comparator ── CMP ── DFF ── D ──> window counter ──> sum_d, cycles,
  (off chip)                             │      (+) VINT                   │     (+) VINT                 CLK         CLK, RSTN           over_range, done
                                         ├────────||── Cint 2.5 pF ────────┘                                    │
                                         ├── C_S 2 pF to VSS                                                    │
                                         ├── +Iref  iref_p ──┐                                                  │
                                         └── -Iref  iref_n ──┴── switch_pair (cascodes switched at their sources)┘
                 IBIAS 1 uA ── bias_shared ── GB, GPB, VCP, VCN ── bias ── IOTA, ICMP, IFEED
```

The channel is drawn whole as one macro (layout/channel.py), which holds bias, R_ISO (riso), the integrator, switch_pair, iref_n, iref_p, the comparator and the decision flip-flop, the kit's sg13g2_dfrbpq_1. bias_shared holds the diodes that one channel or several share and sits beside the macro, which takes its gate lines GB, GPB, VCP and VCN. The single-channel IP is bias_shared beside one macro, with the macro's FB joined to OUT.

## Channel macro

![channel macro](figures/channel.png)

The macro is 191.5 × 171.5 µm (32,988 µm² as signoff measures its layout), and bias_shared beside it 9,504 µm², 42,492 µm² in all against a budget of 50,000 µm² (`signoff run signoff/channel.toml`). bias_shared is placed below the macro's bottom edge, where its Metal2 gate lines meet the macro's at the same x. Its abstract (build/layout/channel.lef, written by the same script) has every pin below on the layer given, and obstructions over the whole macro from Metal1 to TopMetal1. xschem/channel.sym is its symbol, with the pins of blocks/channel.spice in the same order.

| pin | edge | layer | centre (µm) | use |
|---|---|---|---|---|
| VDDA | top, whole width | Metal4 | 95.75, 170.25 | analog supply |
| VSS | bottom, whole width | Metal4 | 95.75, 1.25 | ground for both domains |
| VDDD | right | Metal4 | 191.00, 14.00 | flip-flop, level shifter, last comparator inverter |
| GPB | bottom | Metal2 | 94.18, 0.50 | PMOS diode gate from bias_shared |
| GB | bottom | Metal2 | 100.78, 0.50 | NMOS diode gate from bias_shared |
| VCP | bottom | Metal2 | 101.38, 0.50 | PMOS cascode gate from bias_shared |
| VCN | bottom | Metal2 | 101.98, 0.50 | NMOS cascode gate, IBIAS of bias_shared |
| VINT | bottom | Metal5 | 123.50, 0.50 | electrode potential |
| WE | top | Metal5 | 112.50, 171.00 | working electrode |
| CLK | right | Metal2 | 191.00, 4.80 | clock |
| D | right | Metal4 | 191.00, 8.60 | decision, to the window counter |
| OUT | left | Metal4 | 0.50, 161.00 | integrator output, joined to FB one level up |
| FB | left | Metal4 | 0.50, 61.30 | lower plate of Cint |

The bias lies along the bottom edge and the integrator above it, with its capacitors low. A column on the right holds the comparator with the flip-flop beside its output at the bottom, iref_p and iref_n above it, and switch_pair right above the two mirrors, so that SINK and SOURCE run about 25 µm and carry 6.0 and 5.3 fF. Part of the charge on them reaches SUM each time the steered current switches, so their length sets part of the steered charge per pulse (doc/failures.md). SUM is one Metal4 track from switch_pair to the integrator, with R_ISO on it, and only quiet lines cross it. OUT runs down beside the integrator and reaches the comparator's input from the left, away from CMP, D, the flip-flop and the reference outputs, and the gate lines and bias outputs run in a gap of their own between the integrator and the right column. The coupling bench of signoff/channel.toml (ostium/coupling.py) sums the extracted capacitance from every switching net (CLK, D, CMP, the switch gate lines and level shifter, and the flip-flop's and comparator's switching nodes) to SUM and to OUT:

| victim | coupling | largest part |
|---|---|---|
| SUM | 1.24 aF | switch_pair's dhigh line, 1.24 aF |
| OUT | 154 aF | the comparator's own load node RIGHT, 148 aF, inside the comparator cell |

At the 1.2 V swing of the logic nets, 1.24 aF moves 1.5 aC into SUM at each edge, against 2 fC allowed for a whole steered pulse.

## Ports

| port | direction | domain | description |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog blocks |
| VDDD | supply | 1.08 to 1.32 V | decision flip-flop, last comparator inverter, level shifter, window counter |
| VSS | ground | | one ground for both domains |
| IBIAS | in | VDDA | 1 µA reference current, sunk into an NMOS diode |
| VINT | in | VDDA | electrode potential, 1.1 to 2.0 V |
| WE | analog | VDDA | working electrode, at VINT + Iin·R_ISO |
| CLK | in | VDDD | 250 kHz, 50 % duty |
| D | out | VDDD | latched decision, changes within 100 ns after the rising CLK edge |
| RSTN | in | VDDD | asynchronous, active low, clears the window counter only |
| sum_d[12:0] | out | VDDD | signed sum of D over the last window (+1 high, −1 low) |
| cycles[11:0] | out | VDDD | length of the last window in cycles, or 4095 with over_range |
| over_range | out | VDDD | no closing edge within 4095 cycles |
| over_high | out | VDDD | level of D at over-range, high for a positive input |
| done | out | VDDD | one-cycle strobe with each new result |

The counter outputs change on the falling edge of CLK.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| analog supply VDDA | 3.0 | 3.3 | 3.6 | V |
| logic supply VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | −40 | 27 | 85 | C |
| electrode potential VINT | 1.1 | 1.5 | 2.0 | V |
| input current | −100 | | +100 | nA |
| bias current IBIAS | | 1 | | µA |
| sensor capacitance | | 5 | | nF |
| clock | | 250 | | kHz |

Once |Iin| exceeds the reference current that the channel steers, which is 125 nA within the spread of Iref against IBIAS/8 and scales with IBIAS, the counter reports over-range, with the sign of the input in over_high, and never a window. Near ±125 nA either can occur.

## Electrode potential range

Every block row holds with VINT from 1.1 to 2.0 V at every corner. The channel's own rows on iref, ota and cmp sit at both ends, and the mismatch rows among them (I+ − I−, Iref against IBIAS/8, Δ and SUM − VINT) run with 30 samples there (vint_* in the results). The whole loop at −80 and +80 nA rebuilds each current within 0.16 nA at both ends and every corner (`make vint`, doc/review_runs.md).

A few devices leave saturation just inside the range at one corner (`make headroom`, which prints vds − vdsat of each device over VINT):

| end | corner | device | vds = vdsat at VINT |
|---|---|---|---|
| low | ff_hot | integrator output cascode, with OUT 0.6 V below VINT | 1.13 V |
| low | ss_cold | switch_pair sink cascode | 1.14 V |
| high | ss_cold | switch_pair source cascode | 1.88 V |
| high | ss_cold | comparator tail, with OUT 0.5 V above VINT / at balance | 1.92 V / 1.98 V |

A cascode or tail device just out of saturation still passes its current, so these devices set how fast the rows fall off beyond the range, not the rows at its ends. At the lower end the integrator's output cascode meets its folding node, which the integrator's own bias holds at 0.37 to 0.41 V, and the OTA's gain falls from 65.5 dB at 1.1 V to 53.3 dB at 1.05 V at ff_hot. At the upper end at ss_cold, Δ is 89.6 mV at 2.0 V, but the decision delay grows from 391 ns to 583 ns at 2.1 V. The steered charge per pulse stays at or below 0.15 fC at 1.1 V and 0.70 fC at 2.0 V (ss_cold), within its 2 fC. These sweeps are in doc/review_runs.md.

## Overload and recovery

The sensor current reaches the loop through R_ISO and the sensor's own capacitance, so a step of the input arrives at SUM with R_ISO·C_sensor, 0.5 ms at tt, 0.73 ms at ss_cold and 0.33 ms at ff_hot with 5 nF. During an overload the electrode moves by ΔIin·R_ISO and stores that charge, and after the return it gives the charge back through R_ISO. The loop counts what R_ISO delivers, so the first windows after any step of the input read the sensor network's settling and not yet the new current.

Beyond Iref the loop can no longer hold the electrode. Once OUT reaches its rail, the integrator stops holding SUM, which moves until R_ISO carries Iref, and the electrode drifts with the rest of the input:

    dWE/dt = (|Iin| − Iref) / C_sensor

which is 35 mV/ms at ±300 nA with 5 nF. D holds its level meanwhile. After the return the references take the electrode's charge back at only Iref less the base current, so D stays held for C_sensor·ΔWE/(Iref − |Ibase|). When D first changes again, the electrode still holds some charge, which leaves through R_ISO with R_ISO·C_sensor. A host must therefore take as the first right reading the first conversion that opens four R_ISO·C_sensor after the first change of D that follows the return (2.0 ms at tt, 2.9 ms at ss_cold), and after an over-range report it waits for that change of D as well.

| figure | ±150 nA, 200 cycles | ±300 nA, 200 cycles | ±300 nA, 1000 cycles |
|---|---|---|---|
| cycles with OUT more than 0.6 V from VINT, tt | 0 | 129 to 130 | 929 to 930 |
| changes of D while OUT is out of its band | 0 (ff_hot) | 0 | 0 |
| electrode drift at the rail, tt (mV/ms) | | | 34.90 (model 34.95) |
| largest move of WE from VINT, tt (mV) | 13.0 | 33.5 | 145.3 (model 145.4) |
| highest / lowest SUM, tt (V) | | | 1.633 / 1.367 (model 1.633 / 1.367) |
| cycles from the return to the first change of D, tt | | 414 to 422 | 2279 to 2288 (model 2285 to 2292) |
| first window after the return, against the current R_ISO delivered in it (nA) | 0.06 to 0.27 | 0.12 to 0.45 | 0.09 to 0.45 |
| first window after the return, against the base current (nA) | 9.4 to 35.1 | 16.8 to 25.6 | 16.9 to 19.3 (model 16.6 to 17.7) |
| whole conversion opening 3 / 4 / 5 R_ISO·C_sensor after that change, against the base current, tt (nA) | | | model 0.12 / 0.02 to 0.05 / 0.01 |
| charge balance from the last rising edge of D before the step to the close of that window, against the mean applied input (nA) | see results, row overload_span | | 0.03 to 0.05 |

The ±150 nA figures are from CI's run at every corner on the macro's extraction (README.md), the ±300 nA, 200-cycle figures from `make overload300` at tt and ss_cold, and the 1000-cycle figures from `make overload_long` at tt (the transistor loop with the five core cells extracted, and the model beside it); those two targets ran before the macro was drawn. The whole-span charge balance holds the applied input within 0.08 nA in every run, so no charge is lost while OUT is at its rail.

An over-range report comes after 4095 cycles without a closing edge, 16.4 ms. The model held ±200 nA that long from a settled start at every corner and at both ends of the VINT range (`make overload_long`). The electrode then sits about 250 mV from VINT, and SUM moves at most 240 mV. Its nearest approach to forward-biasing a junction of the output cascodes' drains, taken at 0.5 V of forward bias, is 1.27 V away, at ss_cold, +200 nA and VINT 2.0 V (SUM 2.234 V against VDDA 3.0 V), so no charge leaks there.

The electrode is not held while VDDA or VDDD is below its range. While VDDA is low the channel draws the sensor's charge through R_ISO, so a slow power-up or a power-down can leave the electrode far from VINT, and a sensor can also start discharged. Once the supplies are within their ranges the loop brings the electrode back at (Iref − |Iin|)/C_sensor, as after an overload, and the first right reading is taken in the same way, four R_ISO·C_sensor after the first change of D.

## Window counter

The counter samples D on the falling edge of CLK, half a period after the decision flip-flop launches it, before any other use of D. A window opens on a rising edge of the sampled D. The first rising edge at least 2048 cycles later closes it, and `done` rises for one cycle with sum_d and cycles. That edge also opens the next window. If 4095 cycles pass without a closing edge, the counter reports over-range with D's level and starts counting again. RSTN clears the counter and its stored previous D, which resets high, so no window opens on the first cycle after reset. RSTN never reaches the loop, because a reset decision flip-flop would saturate the integrator and drag the electrode. In the conv_rstn run of the clean-clone CI runs (README.md) the transistor loop's decisions at +80 nA drive the counter's RTL with RSTN low for 1 ms in mid-window: the counter drops the window that opened at cycle 9, opens the next one eight cycles after the release and reports it within 0.11 nA, and the electrode moves by 0.06 mV from RSTN's fall to that window's close. The design review puts the drift with a reset decision flip-flop at about 41 mV a millisecond, a hand figure that no run here checks.

The counter (rtl/window_counter.sv) has 59 flip-flops and routes to a 132 × 132 µm block through the kit's OpenROAD flow (flow/run.sh).

## Results

Each figure says where it comes from: **M** is the channel macro's flat extraction beside bias_shared's extraction, **x** the extracted layout of a cell on its own, **m** the loop model with its parameters measured by the block benches on the macro at the same corner, and **e** an estimate from `.noise`. Unless a row says otherwise, the figures are from the sign-off run of the converter's configuration (`signoff run signoff/ostium.toml`) in the clean-clone CI run described in README.md, at tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, −40 C, passives wcs, VDDD 1.08 V) and ff_hot (ff, 3.6 V, 85 C, passives bcs, VDDD 1.32 V). Mismatch figures are mean ± 3σ of 30 fixed-seed samples. Rows marked with a make target ran on an earlier netlist, as doc/review_runs.md states.

| parameter | conditions | min | typ | max | unit | from | run |
|---|---|---|---|---|---|---|---|
| conversion error, \|rebuilt − applied\| | 256-cycle window at −80, 0 and +80 nA, three corners | 0.00 | 0.11 | 0.77 | nA | M | conv |
| conversion error, whole conversion | 2048 cycles at +50 nA, tt | | 0.05 | | nA | M | conv_full |
| conversion offset | 30 samples at tt, mean ± 3σ | −0.49 | +0.02 | +0.52 | nA | m | spread |
| conversion gain error | 30 samples at tt, mean ± 3σ | −1.20 | −0.04 | +1.11 | % | m | spread |
| INL | ±100 nA, mean of 16 conversions at 101 inputs, with the charge per pulse, three corners | 0.0063 | 0.0084 | 0.0088 | nA | m | model |
| model against transistors | same state and window, −80, 0 and +80 nA, tt | 0.00 | 0.00 | 0.17 | nA | m, M | agreement |
| changes of D, model against transistors | the same windows, model without input noise | 0.0 | 0.0 | 0.0 | % | m, M | agreement |
| conversion offset on the transistor loop | charge balance, 10 samples at tt, mean ± 3σ | −0.36 | −0.04 | +0.28 | nA | x+s | make loopspread |
| conversion gain error on the transistor loop | the same samples at 0 and +80 nA, mean ± 3σ | −1.24 | −0.00 | +1.24 | % | x+s | make loopspread |
| conversion error at both ends of the VINT range | VINT 1.1 and 2.0 V, −80 and +80 nA, three corners | 0.02 | 0.11 | 0.15 | nA | x+s | make vint |
| first window after an overload, against the current R_ISO delivered | 200 cycles at ±150 nA, back to ±50 nA, three corners | 0.06 | 0.27 | 0.27 | nA | M | overload |
| the same window against the base current | sensor network's settling included | 9.4 | 25.6 | 35.1 | nA | M | overload |
| largest move of WE from VINT in that overload | three corners | 9.4 | 13.0 | 17.0 | mV | M | overload |
| charge balance over the whole overload, against the mean applied input | from the last rising edge of D before the step to the close of the first window after the return, three corners | 0.02 | 0.04 | 0.08 | nA | M | overload |
| hysteresis Δ | three corners | 91.1 | 109.4 | 122.8 | mV | M | cmp |
| hysteresis Δ under mismatch | 30 samples at each corner, mean ± 3σ, VINT 1.1, 1.5 and 2.0 V | 76.8 | | 136.6 | mV | M | cmp ‡ |
| comparator decision delay | 20 mV overdrive, three corners | 372 | 385 | 387 | ns | M | cmp |
| comparator kickback per decision | into OUT, tt | −0.31 | | +0.29 | fC | M | cmp |
| OTA DC gain | three corners | 88.8 | 89.0 | 89.1 | dB | M | ota |
| loop phase margin | sensor network and comparator load, three corners | 81.3 | 89.5 | 104.7 | deg | M | ota |
| mid-band loop gain gm·R_ISO | three corners | 6.3 | 11.5 | 16.8 | dB | M | ota |
| reference imbalance I+ − I− | 30 samples at each corner, mean ± 3σ, VINT 1.1, 1.5 and 2.0 V | −1.06 | | +1.13 | nA | M | iref |
| Iref against IBIAS/8 | 30 samples at each corner, mean ± 3σ, VINT 1.1, 1.5 and 2.0 V | −1.30 | | +1.24 | % | M | iref |
| steered charge error per pulse | pulses of 1 to 8 cycles, three corners | 0.32 | 0.42 | 0.63 | fC | M | pulse |
| electrode offset SUM − VINT | zero input, 30 samples at each corner, mean ± 3σ, VINT 1.1, 1.5 and 2.0 V | −5.8 | | +4.8 | mV | M | ota ‡ |
| input current noise, estimate | 61 Hz bandwidth of a 2048-cycle conversion, tt | | 8.3 | | pA rms | e, M | noise |
| analog power | VDDA and IBIAS, 250 kHz, tt, 3.3 V | | 22.3 | | µW | M | power |
| coupling from switching nets to SUM / OUT | extraction of the macro | | 1.24 / 154 | | aF | M | coupling (signoff/channel.toml) |
| changes of D in a 2048-cycle window | −80, −40, 0, +40, +80 nA, tt | 369 | 711 at 0 nA | 711 | | m | make plots |
| the same, plain first-order loop | same inputs and parameters, Δ = 0 | 737 | 1915 at 0 nA | 1915 | | m | make plots |
| electrode move through a reset | RSTN low for 1 ms in mid-window at +80 nA, from its fall to the close of the next window, tt | | 0.06 | | mV | M, RTL | conv_rstn |
| error of the first window after that reset | 256-cycle window, same run | | 0.11 | | nA | M, RTL | conv_rstn |
| window counter setup slack | slow and fast, 5 % derate | 1900.04 | | 1900.10 | ns | routed | flow |
| window counter hold slack | slow and fast, 5 % derate | 0.11 | | 0.27 | ns | routed | flow |
| window counter area | 428 cells, 59 flip-flops | | 132 × 132 | | µm | routed | flow |

The typical column is the tt figure. ‡ From the whole ota and cmp decks in the clean-clone run of 476e904; the mismatch rows now read the offset bench (one macro, other mismatch draws) and the trip bench (the cmp bench's triangle, the same draws), which no whole CI run has made yet. In the rows marked x+s the cells were extracted one by one and joined by estimated wire loads, the netlist before the macro was drawn. The counter's slack is the worst at the fast corner (min) and at the slow corner (max), with no negative slack and no route or DRC violation. The hysteretic loop changes D 2.7 times less often than a plain first-order loop at 0 nA and 2.0 times less often at ±80 nA, which is the switching and kickback that the hysteresis saves.

The window error of a single conversion stays within one integrator step over the window, (Iref + |Iin|)·Tclk over N cycles, which is up to 0.11 nA in a 2048-cycle conversion and 0.88 nA in the 256-cycle windows of the conv bench.

## Plots

`make plots` writes the model, loop and noise plots from its own runs at tt (the model bench, the noise bench and 80 cycles of the power bench at 0 nA with its traces kept), and `make figures` draws the cells.

![transfer error and INL](figures/transfer.png)

Transfer error and INL of the model at tt, each point the mean of 16 consecutive conversions, from the model bench that `make plots` runs at tt (INL 0.0084 nA, gain error −0.031 %, offset −0.013 nA, the same INL as the tt figure of CI's model run). The model holds the measured references, comparator, OTA, passives, noise and the net charge of each steered pulse. At −0.11 to −0.41 fC a pulse, on the cells extracted one by one, the charge bowed the transfer by 3 to 9 pA and moved the offset by −2 to −15 pA over the corners (doc/review_runs.md), far below the 0.03 nA that review R10's hand figure gave for 0.41 fC. On the macro a pulse carries up to 0.63 fC, and CI's model rows keep an INL of at most 0.0088 nA.

![D, OUT and SUM over twelve cycles](figures/loop.png)

D, OUT − VINT and SUM − VINT over twelve cycles of the loop at 0 nA, tt, on the macro's extraction. OUT − VINT ramps while D holds and turns at the first rising CLK edge after it has crossed a trip point at about ±Δ, so its swing exceeds ±Δ by up to one cycle's ramp. SUM steps between about +2.6 and −2.6 mV as the reference current reverses.

![noise spectrum](figures/noise.png)

Noise current into Cint in each switch state, from `.noise` at tt. The input-referred figure weights the average of the two spectra by the sinc² of a 2048-cycle conversion.

| cell | picture | area (µm²) |
|---|---|---|
| channel | the macro above | 32988 |
| integrator | ![integrator](figures/integrator.png) | 11321 |
| iref_n | ![iref_n](figures/iref_n.png) | 1817 |
| iref_p | ![iref_p](figures/iref_p.png) | 1257 |
| switch_pair | ![switch_pair](figures/switch_pair.png) | 1181 |
| comparator | ![comparator](figures/comparator.png) | 2390 |
| bias_shared | ![bias_shared](figures/bias_shared.png) | 9504 |
| bias | ![bias](figures/bias.png) | 6365 |
| riso | ![riso](figures/riso.png) | 270 |

## Limitations

- The noise figure is an estimate from `.noise`. ngspice has no periodic noise analysis, and its devices are silent in transient.
- Under mismatch each block bench of the model takes its own draw, so the spread figures of the model come from parameters that are not those of one instance. Ten samples of the transistor loop gave the same offset and gain spread within their sampling error (make loopspread), but CI's spread rows stay on the model, since the loop's samples take about 4 hours of one thread.
- After any step of the sensor current, an overload included, a window follows the sensor network's settling, R_ISO times the sensor capacitance (0.33 to 0.73 ms with 5 nF). Beyond Iref the electrode drifts once OUT is at its rail, and the first right reading comes four R_ISO·C_sensor after the first change of D that follows the return.
- The electrode is not held while a supply is below its range. After power-up it returns at (Iref − |Iin|)/C_sensor, and readings are taken as after an overload.
- The model clips OUT at a fixed swing limit measured with SUM overdriven by 50 mV. The transistors' lower limit moves with the overdrive (0.08 V after 200 cycles at 300 nA, 0.01 V after 1000), which moves neither the electrode's drift nor SUM's excursion, since R_ISO carrying Iref sets both.
- The reset run is made at tt alone. RSTN reaches only the counter, so the loop in that run is the loop of the conversion rows, which run at every corner.
- The counter block's DRC leaves out the density rules, which hold for a whole chip after fill.
