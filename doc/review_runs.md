# Review runs

These are the runs that cover the findings of the design review (doc/design_review.rst) outside CI's sign-off run. Each names the command that made it and says which blocks were simulated from their extracted layouts.

## Crossings

`make crossings` runs each block's shortest bench and the loop at 0 nA, without mismatch, at the crossings of the specification's ranges, from benches/crossings.toml: ss_cold (ss, -40 C, 3.0 V, VDDD 1.08 V, passives wcs), ff_low (ff, 85 C, 3.0 V, VDDD 1.08 V, passives bcs), ss_bcs (ss, -40 C, 3.0 V, VDDD 1.08 V, passives bcs) and ff_wcs (ff, 85 C, 3.6 V, VDDD 1.32 V, passives wcs). The runs below were `signoff sim benches/crossings.toml ota cmp iref pulse --corner ss_cold,ff_low,ss_bcs,ff_wcs --samples 0` and `signoff sim benches/crossings.toml conv --corner ss_cold,ff_low,ss_bcs,ff_wcs --at iin=0`, the same commands that `make crossings` runs. They used the integrator, iref_n, iref_p, switch_pair and comparator from their extracted layouts, and bias and riso as schematics.

| bench, figure | ss_cold | ff_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| ota, gain (dB) | 88.8 | 86.9 | 88.8 | 89.1 |
| ota, phase margin (deg) | 81.7 | 105.0 | 85.1 | 93.4 |
| ota, mid-band loop gain (dB) | 16.7 | 6.2 | 12.3 | 10.7 |
| ota, crossover (MHz) | 2.98 | 2.06 | 3.46 | 1.92 |
| iref, I+ - I- (nA) | -0.010 | -0.016 | -0.010 | -0.015 |
| iref, Iref against IBIAS/8 (%) | -0.05 | +0.03 | -0.05 | +0.08 |
| pulse, worst charge error per pulse (fC) | 0.41 | 0.18 | 0.41 | 0.08 |
| cmp, Delta (mV) | 91.1 | 122.7 | 91.1 | 122.7 |
| cmp, decision delay at 20 mV overdrive (ns) | 387 | 366 | 387 | 372 |
| conv at 0 nA, rebuilt current (nA) | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| conv at 0 nA, charge balance (nA) | -0.020 | -0.018 | -0.029 | +0.002 |
| conv at 0 nA, flip reruns | 0 | 0 | 0 | 0 |

The conv runs each closed a 256-cycle window with no stray change of D left, at 33 to 46 cycles a minute.

No block stopped working or missed a row at a crossing, so no case was added as a row. The same crossings with the earlier, schematic comparator (Delta 88.6 to 114.0 mV, delay 296 to 323 ns) gave the same rebuilt currents.

## Loop stability at the corners (R2, R8)

The ota bench loads the integrator with the whole core: the switch_pair cascodes on SUM (D held high), the comparator on OUT, and riso with the 5 nF sensor on SUM. The figures of the drawn core are in README.md and in the crossings table above. The rows below are the earlier runs on the schematic core with estimated wire loads, kept for comparison; the extracted integrator lost 1.7 to 2.1 deg of margin, mostly to about 20 fF of extracted wiring on each folding node.

| run (schematic core) | gain (dB) | mid-band loop gain (dB) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|
| `signoff sim signoff/ostium.toml ota --corner tt` | 89.0 | 11.5 | 2.44 | 91.7 |
| `signoff sim signoff/ostium.toml ota --corner ss_cold` (ss, -40 C, 3.0 V) | 88.8 | 16.8 | 2.93 | 83.7 |
| `signoff sim signoff/ostium.toml ota --corner ff_hot` | 89.1 | 6.3 | 2.02 | 106.5 |
| `signoff sim signoff/ostium.toml ota --corner ff_hot --at vdd=3.0` (ff, 85 C, 3.0 V) | 86.9 | 6.3 | 2.01 | 106.5 |

The mid-band loop gain at ff_hot, 6.3 dB, is gm*R_ISO = 2.1 with R_ISO at 65 kOhm. A hand copy of an earlier ota deck, with 10 fF of estimated cascode capacitance on SUM in place of the switch_pair and 11.5 fF more on OUT (C_OUT +50 %), gave 93.7, 86.0 and 107.5 deg at tt, ss_cold and ff_hot. That run was not repeated with the whole core as load.

## Steered charge per pulse (R1)

`signoff sim signoff/ostium.toml pulse --corner C` holds SUM at VINT and steers pulses of 1, 2, 5 and 8 cycles. On the schematic switch_pair the worst net charge error per pulse against Iref times its length was 0.12 fC at tt, 0.33 fC at ss_cold and 0.11 fC at ff_hot, and 0.05 fC at ff_hot with VDDA 3.0 V and VDDD 1.08 V. On the drawn switch_pair the converter's configuration gives 0.18, 0.41 and 0.09 fC (own row pulse_charge, limit 2 fC), and the crossings are in the table above.

## Reference imbalance (R6)

`signoff sim signoff/ostium.toml iref --corner C --samples 30` gives mean and 3 sigma of I+ - I- within +-1.03 nA at tt, +-1.10 nA at ss_cold and +-0.98 nA at ff_hot (limit +-3 nA). With 300 samples (`make iref300 CORNER=C`) the mean +- 3 sigma lies within -1.19 to +1.14 nA at tt (sigma 0.39 nA), -1.28 to +1.24 nA at ss_cold and -1.12 to +1.07 nA at ff_hot. Over the same 300 samples at tt, Iref's absolute value had a sigma of 0.81 %. These runs were on the schematic mirrors before the bias change. On the drawn mirrors with the present bias, the 30-sample rows give -0.97 to +1.13 nA at tt, -1.06 to +1.24 nA at ss_cold and -0.90 to +1.05 nA at ff_hot (README.md); the 300-sample target was not run again.

## Starting point of SUM (R7)

`make leadin` runs one transient at tt and 0 nA and rebuilds two 256-cycle windows from it, one after 64 lead-in cycles and one after 900. Its run at the final tolerances (`signoff sim signoff/ostium.toml conv_leadin --corner tt --at iin=0`, on the core with the integrator, iref_n and iref_p extracted and the comparator and switch_pair as schematics) gave 0.0000 nA in both windows (window starts at cycles 67 and 903), so the difference is 0.0000 nA against the 0.3 nA bound. The charge balance of the two windows is -0.0015 and -0.0013 nA. The run took 1181 cycles at 32.1 cycles a minute, with 12 flip reruns and 2 restarts.

## Loop simulation rate (R9, L1, L2)

The option study ran the conv bench at tt with `python3 -m ostium.transient conv --options ... --tmax ...` on the netlists that `signoff sim signoff/ostium.toml conv --corner tt --at iin=I` had written for the schematic core before the bias change, so every set saw the same circuit, window rules and starting point. Each run stops once its window has closed. The rates were measured while other simulations shared the eight cores (load 4 to 25), so they compare only roughly. The rebuilt currents are the figure that decides.

| first attempt (gear, reltol 1e-4, cshunt 1 fF) | rebuilt at -80 / 0 / +80 nA | charge balance at -80 / 0 / +80 nA | flip reruns | cycles a minute |
|---|---|---|---|---|
| chgtol 0.1 fC, 40 ns ceiling (the landed set) | -80.0781 / 0.0000 / 79.8872 | -79.9636 / 0.0007 / 79.9567 | 2 / 4 / 1 | 36.4 / 25.2 / 36.0 |
| chgtol 1 fC, 40 ns, reruns at 10 ns | -80.0781 / 0.0000 / 79.8872 | -79.9636 / 0.0009 / 79.9568 | 4 / 3 / 2 | 41.4 / 33.6 / 50.2 |
| chgtol 1 fC, 40 ns, reruns at the landed set (chosen) | -80.0781 / 0.0000 / 79.8872 | -79.9636 / 0.0009 / 79.9568 | 3 / 5 / 4 | 48.3 / 31.6 / 47.2 |
| chgtol 1 fC, 100 ns | stopped / stopped / 79.8872 | - / - / 79.9567 | 6+ / 5+ / 3 | 25.6 / 30.2 / 50.6 |
| chgtol 1 fC, no ceiling | - / - / 79.8872 | - / - / 79.9654 | - / - / 12 | - / - / 31.7 |
| chgtol 1 fC, 200 ns, no reruns | 7, 13 and 8 stray changes of D: failed | | | 32.8 / - / 33.3 |
| reltol 3e-4 or 1e-3, chgtol 1 fC, 40 ns | stopped after 10 to 85 cycles | | 2 to 6 | 5 to 51 |

The charge balance adds the charge left on Cint and the electrode between the window's ends back to the rebuilt current, so it carries no window error and shows the simulator's own charge accuracy. The chosen set moves no rebuilt current and no balance by more than 0.001 nA against the landed set, and ran 1.25 to 1.33 times as fast. Runs marked stopped were ended by hand once they fell behind, and their rows are incomplete. The rows with a dash were run at +80 nA only.

Single 16-cycle pieces at tt and +80 nA, started as the conv bench starts, show where the time goes. With the landed set, 3450 of 5084 time points lie within 200 ns after the two clock edges, in the decision flip-flop, and the 40 ns ceiling sets most of the rest.

| piece options | time points | simulator seconds |
|---|---|---|
| chgtol 0.1 fC, 40 ns (landed) | 5084 | 27.9 |
| chgtol 0.1 fC, no ceiling | 3614 | 21.5 |
| chgtol 1 fC, no ceiling | 2284 | 15.7 |
| chgtol 1 fC, 200 ns | 2465 | 15.6 |
| chgtol 3 fC, no ceiling | 1940 | 14.2 |
| chgtol 1 fC, no ceiling, trtol 20 | 1749 | 12.3 |
| chgtol 1 fC, no ceiling, 20 ns clock edges | stopped at 37 us | 22.5 |

Fewer points per piece did not carry over to whole runs, because each looser set flipped the flip-flop more often and every flip costs a rerun. The clock edges hold most of the work at every setting.

The whole conversion at the chosen set (`signoff sim signoff/ostium.toml conv_full --corner tt`, with the integrator, iref_n and iref_p extracted and the comparator and switch_pair as schematics) ran 2164 cycles at 45.2 cycles a minute, about 48 minutes of one thread, with 10 restarts and 15 flip reruns. It rebuilt 49.988 nA (error 0.012 nA, window of 2053 cycles from cycle 67), with a charge balance of 49.979 nA. That is over signoff's 30-minute run limit, so signoff/ostium.toml sets patience = 3.
## Junction areas

The blocks leave as, ad, ps and pd at zero, and the kit's sg13_hv_nmos and sg13_hv_pmos subcircuits then compute them. An operating point of one iref_n segment (sg13_hv_nmos, W 1.2 µm, L 28 µm) with `show n.xm.nsg13_hv_nmos : as ad ps pd` gives as = ad = 0.408 µm² and ps = pd = 3.08 µm, so the simulated junctions are not zero.

## Model (R10) and drawn comparator

`signoff sim signoff/ostium.toml model --corner tt,ss_cold,ff_hot --samples 0`, with all five drawn blocks extracted, measured these parameters and printed the INL from the mean of 16 conversions at each of 101 inputs over ±100 nA. Every over-range case (±130, ±150 and ±200 nA) reported over-range with the input's sign and no window.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| I+ / I- (nA) | 125.03 / 125.05 | 124.93 / 124.94 | 125.09 / 125.11 |
| Delta (mV) | 109.4 | 91.1 | 122.7 |
| comparator offset (mV) | -0.09 | -0.08 | -0.10 |
| comparator delay (ns) | 384 | 387 | 371 |
| OTA gain (dB) / gm (µS) | 89.0 / 39.5 | 88.8 / 50.0 | 89.1 / 33.1 |
| R_ISO (kΩ) | 99.98 | 145.2 | 65.65 |
| Cint / C at SUM (pF) | 2.503 / 2.110 | 2.752 / 2.310 | 2.254 / 1.912 |
| white noise density (pA/√Hz) | 1.06 | 0.93 | 1.17 |
| INL (nA) | 0.0065 | 0.0065 | 0.0065 |
| gain error (%) / offset (nA) | -0.032 / -0.007 | +0.055 / -0.005 | -0.077 / -0.008 |

The INL is far inside the 0.2 nA stretch limit because the model is linear apart from its window quantisation and noise. It holds no charge error per steered pulse, which review R10 names as the bow of the transfer curve, so that term is an estimate in doc/datasheet.md.

`signoff sim signoff/ostium.toml spread --corner tt --samples 30 -j 4` gave an offset of -0.48 to +0.56 nA and a gain error of -1.20 to +1.06 % (mean ± 3 sigma), both met against the own rows conversion_offset (±1.5 nA) and conversion_gain (±2 %).

`make plots` (doc/plots.py, model parameters at tt) counts the changes of D in one 2048-cycle window, against a plain first-order loop with the same parameters and no hysteresis:

| input (nA) | -80 | -40 | 0 | +40 | +80 |
|---|---|---|---|---|---|
| hysteretic loop | 383 | 697 | 795 | 697 | 379 |
| plain first-order loop | 737 | 1393 | 1935 | 1393 | 737 |

These counts are from the model before it held the load at OUT, the OTA's even-order term, the ramp delay and the pulse charge. With them, `make plots` counts 369, 697, 713, 697 and 369 changes for the hysteretic loop and 737, 1393, 1995, 1393 and 737 for the plain loop (build/sim/plots.txt).

`signoff sim signoff/ostium.toml conv --corner tt -j 3` on the core with the drawn comparator rebuilt -80.0781, 0.0000 and 79.8872 nA, the same as with its schematic, with no flip rerun and 42 to 56 cycles a minute.

### Charge per pulse and toggle counts

The model now carries four more measured effects. Each edge of D puts the net charge of its pulse into SUM, from the pulse bench. OUT carries its own load, c_out, which the OTA charges along with Cint, so a little more of each reference step goes through R_ISO. The OTA's transfer has an even-order part: with SUM 2.5 mV either side of balance, as it sits in the loop, its mean output current moves by ota_even, which shifts the electrode like an offset of ota_even/gm (-14.6 µV at tt). The comparator's delay is taken on a ramp of 40 mV/µs, the slope of OUT at zero input, against the trip points of the slow triangle. The 20 mV step of the cmp bench gives a shorter delay. The passives bench (benches/model/passives.sp) measures c_out, ota_even and the ramp delay. c_out is the mean of OUT's capacitance with the comparator in each state, and it includes the extracted integrator, the comparator and the core's wire loads on OUT and FB.

`signoff sim signoff/ostium.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/sim/mend-inl` printed:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| c_out (fF) | 65.8 | 66.1 | 65.1 |
| ota_even (nA) | -0.567 | -0.930 | -0.392 |
| delay on the ramp (ns) | 490 | 494 | 471 |
| sink pulse charge, 1 to 8 cycles (fC) | -0.175 to -0.139 | -0.409 to -0.354 | -0.091 to -0.052 |
| source pulse charge, 1 to 8 cycles (fC) | -0.157 to -0.109 | -0.406 to -0.372 | -0.061 to -0.022 |
| INL (nA) | 0.0082 | 0.0087 | 0.0069 |
| gain error (%) / offset (nA) | -0.031 / -0.012 | +0.056 / -0.020 | -0.076 / -0.010 |

With the pulse charges set to zero and the same seeds, the INL is 0.0064, 0.0060 and 0.0062 nA. The difference of the two sets of means deviates from its own straight line by 8.8, 9.4 and 3.2 pA, which is the bow that the pulse charge adds. The spread bench leaves the pulse bench out, since about a minute of simulation per sample buys 2 to 15 pA of offset and no visible gain error. `signoff sim signoff/ostium.toml spread --corner tt --samples 3 -j 3 --out build/sim/mend-spread` then took about 42 s a sample, passives bench included, and gave offsets of -0.061 to +0.149 nA and gain errors of -0.35 to +0.57 %.

The toggle counts of the compared 256-cycle window are below, as transistor count / model count (difference in percent of the transistor count). The second row is `signoff sim signoff/ostium.toml agreement --corner tt --at iin=-80n,0,80n -j 3 --out build/sim/mend-agreement`, whose model had c_out but neither of the last two effects, and the first row is the same command with `--out build/sim/model-agreement`, run before c_out. The last row is `python3 -m ostium.agreement --loop build/sim/mend-agreement/spec/agreement/tt_iin_0.0/loop.npz` (with that run's header and netlist, likewise at -80 and +80 nA) and the whole bench again with the model as it now stands, `signoff sim signoff/ostium.toml agreement --corner tt --at iin=-80n,0,80n -j 3 --out build/sim/mend-agreement-final`, which met toggle_agreement. Both gave the same figures, and the transistor loop gave the same records in every run.

| model | -80 nA | 0 nA | +80 nA |
|---|---|---|---|
| without c_out | | 97 / 123 (26.8) | 47 / 49 (4.3) |
| c_out | 45 / 45 (0) | 97 / 123 (26.8) | 47 / 47 (0) |
| c_out, ota_even and the ramp delay | 45 / 45 (0) | 97 / 101 (4.1) | 47 / 47 (0) |

The rebuilt currents of the last row differ from the transistors' by 0.000, 0.000 and 0.169 nA, and the model's first 100, 140 and 153 decisions from the opening match the transistors'.

The model side of those runs drew seeded input noise, 0.375 nA rms a cycle, which the transistor transient does not have. The agreement bench now runs its model side without noise. Without noise the count at 0 nA left the 10 % bound, and the cause was a delay that the model lacked. The model switched the steered current at the CLK edge, while the flip-flop, the level shifter, the drivers and the cascodes' source nodes take about 11 ns at tt to move it, so each switching cycle's step of OUT came out 1.3 to 1.4 mV too large. The passives bench now measures that steering delay as the charge-equivalent delay of the current after Q changes, with the kit flip-flop, the bias, iref_n, iref_p and switch_pair and the core's wire loads, and the model switches its current that long after the comparator's delay. `signoff sim signoff/ostium.toml agreement --corner tt --at iin=-80n,0,80n -j 3`, with every analog cell drawn, then gave the same figures as CI's run of ed91df3: 45 / 45 (0), 97 / 105 (8.2) and 47 / 47 (0) changes, rebuilt currents within 0.000, 0.000 and 0.169 nA of the transistors', and 134 matching decisions from the opening at 0 nA. The count at 0 nA stays fragile: a change of 1 % in Delta or Cint, or of 20 µV in the OTA's offset, moves it by 4 to 14 changes, since the loop sits between its two patterns there.

At 0 nA one cycle's ramp (159 mV) is below 2 Delta (219 mV), so both the six-cycle pattern 111000 and the four-cycle pattern 1100 are stable, and a slow drift of OUT at the decision instants decides which one runs. The drift comes from the electrode settling towards SUM's mean through R_ISO (time constant 0.5 ms). Without ota_even, SUM's mean in the model sat 15 µV above the transistors', the drift was 2.0 mV a period against 0.87, and the model left 111000 after 5 periods. With ota_even the drifts agree to about 0.1 mV a period. The transistor record then shows D falling once OUT passes 113.7 mV at the instant 384 ns before the clock edge, 4.2 mV beyond the static trip point. This is the comparator's longer delay on a ramp, and with the ramp delay the model's first 1100 comes at cycle 137 of the window, against cycle 149 in the transistors. Both then mix the two patterns.

## The transistor loop under mismatch

The loop benches now start each run from its own instance (ostium/transient.py, find_equilibrium), so they can run mismatch samples. `make loopspread` runs the conv bench at tt with 10 samples at 0 and +80 nA, from benches/loopspread.toml, whose one extra row holds the charge balance and gates nothing. Sample k takes the same seed at both inputs, so each pair of runs is one instance. ostium/loopspread.py reads the charge balance of each run, which carries no window error, and gives the offset (the balance at 0 nA) and the gain error (the slope from 0 to +80 nA against 1). The same target runs the model's spread bench on 10 samples. In the model each block bench takes its own draw, so its samples are not the loop's instances, and the two are compared as distributions.

    signoff sim benches/loopspread.toml conv --corner tt --samples 10 --at iin=0,80n -j 3 --out build/sim/loopspread
    python3 -m ostium.loopspread build/sim/loopspread/spec/conv
    signoff sim signoff/ostium.toml spread --corner tt --samples 10 -j 2 --out build/sim/loopspread_model

| figure, 10 samples at tt | transistor loop | model (spread bench) |
|---|---|---|
| offset, mean ± its standard error (nA) | +0.069 ± 0.056 | +0.054 ± 0.066 |
| offset, sigma ± its standard error (nA) | 0.176 ± 0.041 | 0.208 ± 0.049 |
| offset, mean ± 3 sigma (nA) | -0.458 to +0.596 | -0.570 to +0.679 |
| gain error, mean ± its standard error (%) | -0.027 ± 0.111 | -0.123 ± 0.116 |
| gain error, sigma ± its standard error (%) | 0.350 ± 0.082 | 0.367 ± 0.087 |
| gain error, mean ± 3 sigma (%) | -1.076 to +1.022 | -1.224 to +0.978 |

Every difference lies within the combined sampling error of the two columns (the largest, the gain's mean, is 0.096 % against 0.16 %), so the model's blocks are not wrong in a way that 10 samples can show, and the model was not changed. These runs were made with the bias and R_ISO as schematics. The 20 sample runs rebuilt -0.49 to +0.49 nA at 0 nA and 79.37 to 80.32 nA at +80 nA in their 256-cycle windows, at 24 to 48 cycles a minute, with no stray change of D. The equilibrium of SUM that each run starts from lay at 1.4972 to 1.5014 V. The conversion_offset and conversion_gain rows of CI stay on the spread bench's 30 samples, since 20 loop runs take about 4 hours of one thread.

ostium/loopspread.py now also checks each run's start. The charge balance adds the electrode's charge back, so it cannot see a start away from the instance's own equilibrium, but the rebuilt current of the window does. The script fails a run whose rebuilt current lies more than one integrator step, (Iref + |Iin|)/N, from its balance. `make loopspread` ran again with every analog cell drawn (`signoff sim benches/loopspread.toml conv --corner tt --samples 10 --at iin=0,80n -j 4`, then the script and the spread bench as above), at 3b59b6d, whose top level still held 50 fF of estimated wire load on the gate lines between the two bias cells. Every run passed the check, the largest difference being 0.355 nA against a step of 0.486 nA (sample 2 at 0 nA), at 60 cycles a minute on average.

| figure, 10 samples at tt, every cell drawn | transistor loop | model (spread bench) |
|---|---|---|
| offset, mean ± its standard error (nA) | -0.039 ± 0.034 | +0.065 ± 0.091 |
| offset, sigma ± its standard error (nA) | 0.108 ± 0.025 | 0.288 ± 0.068 |
| offset, mean ± 3 sigma (nA) | -0.362 to +0.285 | -0.799 to +0.929 |
| gain error, mean ± its standard error (%) | -0.001 ± 0.131 | -0.089 ± 0.094 |
| gain error, sigma ± its standard error (%) | 0.414 ± 0.098 | 0.298 ± 0.070 |
| gain error, mean ± 3 sigma (%) | -1.241 to +1.240 | -0.982 to +0.804 |

The draws changed with the netlist, since the bias now holds separate unit devices. The offset's sigma on the loop, 0.108 nA, now lies below the model's 0.288 nA by more than their combined sampling error, while the gain's sigmas agree. The model's offset spread comes from the imbalance of its iref bench, and so on these samples it is the wider of the two, which keeps the conversion_offset row on the safe side. Ten samples cannot tell a fault in the model from a low draw on the loop, and no change was made for it.

## Overload and recovery

The overload bench (ostium/overload.py) runs the transistor loop at the base current (+50 or -50 nA) for 64 cycles, steps the sensor current to the overload current for 200 cycles and back, each with a 1 µs ramp in the quiet half of a cycle, and runs until the first 256-cycle window that opens after the return has closed. The current source sits across the bench's 5 nF sensor capacitor, so the integrator sees the step through R_ISO·C_sensor, which is 0.5 ms at tt, 0.73 ms at ss_cold and 0.33 ms at ff_hot. The bench counts the integrator as out of its band from the first cycle of the overload at which OUT lies more than 0.6 V from VINT, and counts the changes of D from that cycle to the return (hold_changes). It compares the rebuilt current of the first window after the return with the current that R_ISO delivered over that window, the base current less the sensor capacitor's discharge C_sensor·ΔWE over the window (window_error_na, row overload_window), and with the base current itself (network_error_na). It also prints the window's charge balance.

The first runs, made while the bench was written, were these:

    signoff sim signoff/ostium.toml overload --corner tt --at iin=150n -j 1 --out build/sim/overload-tt-pos
    signoff sim signoff/ostium.toml overload --corner tt --at iin=-150n -j 1 --out build/sim/overload-tt-neg
    signoff sim signoff/ostium.toml overload --corner ss_cold --at iin=150n -j 1 --out build/sim/overload-ss_cold-pos
    signoff sim signoff/ostium.toml overload --corner ss_cold --at iin=-150n -j 1 --out build/sim/overload-ss_cold-neg
    signoff sim signoff/ostium.toml overload --corner ff_hot --at iin=150n -j 1 --out build/sim/overload-ff_hot-pos
    signoff sim signoff/ostium.toml overload --corner ff_hot --at iin=-150n -j 1 --out build/sim/overload-ff_hot-neg

The two tt runs were made with an earlier version of the bench that stopped when OUT stayed within its band, and their figures come from the cycle record that each run wrote (`python3 -m ostium.overload --record FILE --iin=150n --vddd 1.2`), which gives no charge balance. The figures of CI's run on the final bench are in README.md.

| figure | tt +150 | tt -150 | ss_cold +150 | ss_cold -150 | ff_hot +150 | ff_hot -150 |
|---|---|---|---|---|---|---|
| cycles with OUT more than 0.6 V from VINT | 0 | 0 | 0 | 0 | 24 (from 242) | 26 (from 240) |
| changes of D while out of the band | | | | | 0 | 0 |
| changes of D from the step to the return | 23 | 22 | 43 | 42 | 13 | 14 |
| lowest / highest OUT (V) | 1.099 / 1.680 | 1.315 / 1.911 | 1.108 / 1.676 | 1.313 / 1.886 | 0.359 / 1.717 | 1.277 / 2.782 |
| largest WE move from VINT (mV) | 12.95 | 13.01 | 16.93 | 16.98 | 9.41 | 9.48 |
| largest WE move from its value before the step (mV) | 8.02 | 7.95 | 9.71 | 9.67 | 6.22 | 6.11 |
| cycles from the return to the next window | 37 | 35 | 8 | 1 | 73 | 74 |
| rebuilt current (nA) | 74.81 | -75.58 | 83.98 | -85.94 | 61.54 | -60.80 |
| current delivered through R_ISO (nA) | 74.93 | -75.43 | 84.13 | -85.55 | 61.29 | -60.76 |
| window against the delivered current (nA) | 0.12 | 0.16 | 0.14 | 0.39 | 0.25 | 0.04 |
| window against the base current (nA) | 24.81 | 25.58 | 33.98 | 35.94 | 11.54 | 10.80 |
| charge balance (nA) | | | 50.03 | -50.06 | 49.95 | -49.96 |

Every run ended with no stray change of D and no flip rerun (one restart at ss_cold +150 and tt -150), at 37 to 40 cycles a minute.

The integrator leaves its band only at ff_hot, where R_ISO·C_sensor is shortest and the current through R_ISO passes Iref about 110 cycles into the overload. There OUT reaches 0.36 V and 2.78 V, and D holds its level for the 24 and 26 cycles out of the band (row overload_hold, ff_hot). At tt and ss_cold the current through R_ISO stays near or below Iref for the 200 cycles, so the loop keeps deciding.

The first window after the return misses the base current by 11 to 36 nA at every corner. The loop is not the cause. The sensor capacitor charges by 6 to 10 mV during the overload and gives that charge back through R_ISO with the same time constant after the return, so the window counts the base current plus the discharge. Against the current that R_ISO delivered, the window is within 0.39 nA, and the charge balance, which adds back the electrode's charge, gives the base current within 0.07 nA. The same settling follows any step of the sensor current, in range or not. The row overload_window therefore holds the window against the delivered current, and the datasheet gives the settling.

An overload twice as large takes the integrator out of its band at tt and ss_cold too. `make overload300`, run as `signoff sim signoff/ostium.toml overload --corner tt,ss_cold --at iin=-300n,300n -j 4 --out build/sim/overload300`, gave:

| figure | tt +300 | tt -300 | ss_cold +300 | ss_cold -300 |
|---|---|---|---|---|
| cycles out of the band (from cycle) | 130 (136) | 129 (137) | 107 (159) | 105 (161) |
| changes of D while out of the band | 0 | 0 | 0 | 0 |
| lowest / highest OUT (V) | 0.082 / 1.703 | 1.293 / 3.300 | 0.072 / 1.681 | 1.319 / 3.000 |
| largest WE move from VINT (mV) | 33.49 | 33.34 | 36.31 | 36.29 |
| cycles from the return to the first change of D | 414 | 422 | 380 | 384 |
| cycles from the return to the next window | 416 | 422 | 381 | 384 |
| window against the delivered current (nA) | 0.45 | 0.12 | 0.29 | 0.29 |
| window against the base current (nA) | 19.34 | 16.79 | 25.57 | 25.38 |
| charge balance (nA) | 49.97 | -49.99 | 50.03 | -50.06 |

OUT reaches its rails and D holds there. After the return the loop needs 380 to 422 cycles before D changes again, because the charge stored on the electrode and on Cint leaves only at Iref less the base current, 75 nA. No charge is lost: the balance gives the base current within 0.06 nA. The runs took 943 to 960 cycles at about 50 cycles a minute, with no stray change of D and no flip rerun.

### Beyond the references

Once the input exceeds Iref and OUT is at its rail, the integrator no longer holds SUM. SUM moves until R_ISO carries Iref, and the electrode takes the rest of the input, so it drifts at (|Iin| - Iref)/C_sensor. `make overload_long` holds +-300 nA for 1000 cycles at tt, returns to +-50 nA and runs until the first window after the loop has resumed has closed (`signoff sim benches/overload_long.toml overload_long --corner tt --at iin=-300n,300n -j 2`). These runs were made on the five core cells' extraction with the bias and R_ISO as schematics, before those were drawn. The same bench prints the charge balance over the whole span, from the last rising edge of D before the step to the close of that window, against the mean applied input over the span (row overload_span at +-150 nA in CI).

| figure | tt +300 | tt -300 |
|---|---|---|
| cycles out of the band (from cycle) | 930 (136) | 929 (137) |
| changes of D while out of the band | 0 | 0 |
| lowest / highest OUT (V) | 0.013 / 1.701 | 1.292 / 3.300 |
| lowest / highest SUM (V) | 1.498 / 1.633 | 1.367 / 1.502 |
| WE's drift at the rail, over the later half of it (mV/ms) | 34.90 | -34.91 |
| (abs(Iin) - Iref)/C_sensor with the nominal Iref (mV/ms) | 35.0 | -35.0 |
| WE at the return, from its value before the step (mV) | 140.4 | -140.1 |
| cycles from the return to the first change of D | 2279 | 2288 |
| first window after it, against the delivered current (nA) | 0.45 | 0.09 |
| first window after it, against the base current (nA) | 19.34 | 16.86 |
| charge balance of that window (nA) | 49.97 | -49.99 |
| span of the whole-span balance (cycles) | 3542 | 3550 |
| mean applied input over the span (nA) | 120.58 | -120.42 |
| whole-span balance (nA) | 120.54 | -120.39 |
| whole-span balance against the applied input (nA) | 0.045 | 0.032 |

Both runs took 3648 cycles at 105 cycles a minute, with no stray change of D, no restart and no flip rerun. D holds for 930 cycles of the overload and for 2279 to 2288 cycles after the return, 9.1 ms, which the electrode's 140 mV on 5 nF at 75 nA gives. SUM moves by at most 133 mV from VINT, far from a junction. When D first changes again the electrode is still off its base value, and the first window after that reads 17 to 19 nA off the base current while it gives the current that R_ISO delivered within 0.45 nA. The whole-span balance holds the applied input within 0.045 nA, so no charge is lost during the overload.

The model runs the same case beside it (`signoff sim benches/overload_long.toml model_overload_long --corner tt --at iin=-300n,300n -j 2`, part of `make overload_long`). Its OUT is clipped at the swing limits that the passives bench measures (0.042 and 3.300 V at tt, with SUM overdriven by 50 mV), and with OUT at a limit the OTA no longer moves it. It also times the first right reading: the error of a whole 2048-cycle conversion that opens on the first rising edge a given number of R_ISO·C_sensor after the first change of D after the return.

| figure | model +300 | transistors +300 | model -300 | transistors -300 |
|---|---|---|---|---|
| WE's drift at the rail (mV/ms) | 34.95 | 34.90 | -34.97 | -34.91 |
| (abs(Iin) - Iref)/C_sensor with the measured Iref (mV/ms) | 34.99 | | -34.99 | |
| lowest / highest SUM (V) | 1.499 / 1.633 | 1.498 / 1.633 | 1.367 / 1.502 | 1.367 / 1.502 |
| largest WE move from VINT (mV) | 145.4 | 145.3 | 145.3 | 145.2 |
| cycles from the return to the first change of D | 2285 | 2279 | 2292 | 2288 |
| first window after the return, against the base current (nA) | 17.75 | 19.34 | 16.63 | 16.86 |
| conversion opening 0 / 1 / 2 R_ISO·C_sensor after that change (nA) | 2.56 / 0.93 / 0.33 | | 2.35 / 0.85 / 0.29 | |
| conversion opening 3 / 4 / 5 R_ISO·C_sensor after that change (nA) | 0.12 / 0.05 / 0.01 | | 0.12 / 0.02 / 0.01 | |

A conversion that opens four R_ISO·C_sensor after the first change of D reads the base current within one count of a whole conversion (0.12 nA), and the datasheet takes that as the first right reading.

The counter reports over-range after 4095 cycles without a closing edge. The model held +-200 nA that long from a settled start at 0 nA, at both ends of the VINT range and every corner (`signoff sim benches/overload_long.toml model_over_range --corner tt,ss_cold,ff_hot --at iin=-200n,200n -j 2 --at vint=1.1,2.0`, part of `make overload_long`). The margin is the distance of SUM from forward-biasing the output cascodes' drains, taken as 0.5 V below VSS for the NMOS drain and 0.5 V above VDDA for the PMOS drain.

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| lowest / highest SUM (V), +200 nA, VINT 1.1 V | 1.097 / 1.338 | 1.098 / 1.335 | 1.097 / 1.340 |
| lowest / highest SUM (V), -200 nA, VINT 1.1 V | 0.863 / 1.103 | 0.866 / 1.102 | 0.861 / 1.103 |
| lowest / highest SUM (V), +200 nA, VINT 2.0 V | 1.997 / 2.237 | 1.998 / 2.234 | 1.997 / 2.240 |
| lowest / highest SUM (V), -200 nA, VINT 2.0 V | 1.762 / 2.003 | 1.765 / 2.002 | 1.760 / 2.003 |
| WE from VINT at the report (mV) | 249.5 to 250.1 | 252.2 to 252.7 | 247.6 to 248.3 |
| smallest junction margin (V) | 1.363 | 1.266 | 1.361 |

SUM stays more than 1.2 V from either junction, so an over-range input loses no charge there. The electrode then sits 0.25 V from VINT, which the references take back at Iref less the input once it returns.

## Electrode potential range

VINT is a parameter `{vint}` (default 1.5 V) of every short bench deck: ota, ota_gain, cmp (its triangle's ends are offsets from VINT), iref and pulse (SUM held by `vsum sumforce 0 {vint}`), noise and model/passives. signoff appends `.param vint=X` after the deck for `--at vint=X`, and the model bench's adapted_deck appends the header's `.param` lines, which carry the same line. The loop decks take SIGNOFF_VINT through ostium/transient.py. Three bench fixes came with the sweeps, and none moves a figure at 1.5 V:

- iref and pulse: at ss_cold and VINT = 1.7 V the operating point with D high failed every gmin and source step, and the transient op that followed left the iref_n diode uncharged, so the bench printed I- = 0 as a figure. Nodesets on the drivers' outputs (dhigh, dlow), which follow D like those on the level shifter, make it converge.
- ota and noise: with the default gmin of 1e-12 S the operating point failed at some VINT (tt 1.95 to 2.05 V, ss_cold 1.7 V). With `.option gmin=1e-15` it converges at every VINT from 1.0 to 2.3 V in steps of 50 mV, and SUM - VINT is the same to six digits wherever both converged; the noise figures at 1.5 V are unchanged (8.3035, 7.2611 and 9.1237 pA).

### Result

Every block row holds from VINT = 1.1 V to 2.0 V at tt, ss_cold and ff_hot, and the ota, cmp and pulse rows hold at ff_low (ff, 3.0 V, 85 C) at the upper end. The range falls 0.1 V short of 1.0 V at the lower end, and the bias cannot move that end, so the circuit is unchanged.

`make headroom` runs benches/headroom.sp, one operating point of the schematic blocks in the states where each device binds, over VINT from 0.8 to 2.2 V at the three corners, and ostium/headroom.py prints vds - vdsat of each device (PSP's vsat) at 1.1, 1.5 and 2.0 V and the VINT where it crosses zero. The table lists the devices in the order in which their rows fail. By vds - vdsat alone, the sink cascode at ss_cold (1.14 V) and the integrator's xmcascr at ff_hot (1.13 V) leave saturation just inside the lower end, and at ss_cold the source cascode (1.88 V) and the comparator's tail (1.92 V) just inside the upper end. A cascode or tail device just out of saturation still passes its current, and every row holds at both ends.

| end | corner that binds | first device out of headroom | what happens |
|---|---|---|---|
| low, 1.1 V | ff_hot | integrator xmcascr (output cascode) at OUT = VINT - 0.6 V | vds - vdsat crosses zero at VINT = 1.13 V (tt 1.09, ss_cold 1.05): FOLDR sits at 0.37 to 0.41 V, set by the integrator's own xmcn, so OUT cannot go below about 0.5 V. OTA gain 65.5 dB at 1.1 V, 53.3 dB at 1.05 V. |
| low, next | ss_cold | switch_pair xsinkcascode (gate VCN = IBIAS) | leaves saturation at VINT = 1.14 V (tt 1.09, ff_hot 1.04). Its source then follows SUM, and each switching event carries a fixed charge: 3.26 fC per pulse at 1.0 V for every pulse length and both directions, 0.74 fC at 1.05 V. Lowering VCN would move this, but not the OTA's end. |
| high, 2.0 V | ss_cold | switch_pair xsourcecascode (gate VCP) | leaves saturation at 1.88 V (tt and ff_hot not within 2.2 V); the pulse charge grows to 0.70 fC at 2.0 V and 1.15 fC at 2.1 V, within 2 fC. |
| high, next | ss_cold | comparator xmtail | vds - vdsat crosses zero at VINT = 1.92 V with INN at VINT + 0.5 V and 1.98 V at balance. Delta 89.6 mV, offset 1.2 mV, delay 391 ns at 2.0 V; 82.0 mV, 4.9 mV and 583 ns at 2.1 V; at 2.2 V the bench fails. |
| high, then | ss_cold | integrator xmtail | 0.04 V of vds - vdsat left at 2.2 V: gain 77.0 dB at 2.2 V, 43.3 dB at 2.3 V. |

vds - vdsat (V) at 1.1 / 1.5 / 2.0 V, from `make headroom`:

| device | tt | ss_cold | ff_hot |
|---|---|---|---|
| integrator xmcascr, OUT = VINT - 0.6 V | +0.007 / +0.405 / +0.904 | +0.048 / +0.446 / +0.945 | -0.034 / +0.363 / +0.862 |
| switch_pair xsinkcascode, D high | +0.008 / +0.403 / +0.900 | -0.042 / +0.351 / +0.847 | +0.061 / +0.457 / +0.953 |
| comparator xmtail, INN = VINT + 0.5 V | +1.196 / +0.796 / +0.296 | +0.819 / +0.419 / -0.061 | +1.578 / +1.178 / +0.678 |
| comparator xmtail, at balance | +1.267 / +0.867 / +0.367 | +0.880 / +0.480 / -0.017 | +1.657 / +1.257 / +0.757 |
| switch_pair xsourcecascode, D low | +1.144 / +0.745 / +0.245 | +0.774 / +0.375 / -0.101 | +1.520 / +1.121 / +0.621 |
| integrator xmtail | +1.563 / +1.165 / +0.668 | +1.136 / +0.738 / +0.240 | +1.994 / +1.596 / +1.098 |
| iref_n xsink1 | +0.374 / +0.379 / +0.383 | +0.501 / +0.510 / +0.514 | +0.246 / +0.250 / +0.254 |
| iref_p xsource1 | +0.455 / +0.455 / +0.454 | +0.608 / +0.607 / +0.560 | +0.308 / +0.307 / +0.307 |

Iref is no limit: I+ - I- stays within 0.06 nA and the gain error within 0.08 % from 0.7 V to 2.5 V at every corner (iref_n's sink stack runs out below 0.7 V, iref_p's source stack above 2.5 V at ss_cold).

Node voltages at VINT = 1.5 V from the same target (V):

| node | tt | ss_cold | ff_hot |
|---|---|---|---|
| VCN (IBIAS) | 1.824 | 2.006 | 1.639 |
| VCP | 1.323 | 0.770 | 1.879 |
| SINK, with D high | 0.987 | 1.062 | 0.912 |
| SOURCE, with D low | 2.362 | 1.971 | 2.757 |
| integrator FOLDR, OUT = VINT - 0.6 V | 0.387 | 0.368 | 0.411 |
| integrator VCN (its own xmcn) | 1.049 | 1.131 | 0.970 |
| integrator TAIL | 2.001 | 2.152 | 1.851 |
| comparator TAIL at balance | 2.276 | 2.387 | 2.164 |

A change in the bias could only move the switch cascodes, which bind after the integrator at the lower end and beside the comparator at the upper end. It would also cost headroom where it is thin: SINK sits 0.25 V above the edge of iref_n's sink stack at ff_hot, and xvcp runs in weak inversion, so a denser xvcp raises VCP by only n·kT/q·ln of the density ratio, about 35 to 50 mV for four times the width.

### Sweeps

These sweeps ran before the bias and R_ISO were drawn, on the five drawn core cells' extraction and the other blocks' schematics. The tables give the values of VINT that each command ran.

    signoff sim signoff/ostium.toml iref --corner tt,ss_cold,ff_hot --samples 0 -j 2 --at vint=0.5,0.6,0.7,1.1,1.5,2.0,2.5,2.6
    signoff sim signoff/ostium.toml ota --corner tt,ss_cold,ff_hot --samples 0 -j 2 --at vint=1.0,1.05,1.1,1.2,1.5,1.8,2.0,2.1,2.2,2.3
    signoff sim signoff/ostium.toml cmp --corner tt,ss_cold,ff_hot --samples 0 -j 2 --at vint=0.9,1.1,1.5,1.9,2.0,2.1,2.2
    signoff sim signoff/ostium.toml cmp --corner ss_cold --samples 0 -j 2 --at vint=1.95,2.05,2.15
    signoff sim signoff/ostium.toml pulse --corner tt,ss_cold,ff_hot --samples 0 -j 2 --at vint=1.0,1.1,1.2,1.8,1.9,2.0,2.1
    signoff sim signoff/ostium.toml pulse --corner ss_cold --samples 0 -j 2 --at vint=1.05,1.08
    signoff sim benches/crossings.toml ota cmp pulse --corner ff_low --samples 0 -j 2 --at vint=2.0,2.1

The drawn cells were simulated from their extraction. OTA gain (dB, lowest of OUT = VINT - 0.6, VINT and VINT + 0.6 V, limit 60) / loop phase margin (deg, limit 60):

| VINT (V) | 1.0 | 1.05 | 1.1 | 1.2 | 1.5 | 1.8 | 2.0 | 2.1 | 2.2 | 2.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 49.2 / 89.7 | 61.6 / 89.7 | 76.2 / 89.7 | 86.7 / 89.7 | 89.0 / 89.8 | 87.0 / 89.9 | 84.7 / 90.0 | 83.2 / 90.0 | 81.5 / 90.1 | 79.5 / 90.1 |
| ss_cold | 55.1 / 81.5 | 73.6 / 81.6 | 83.4 / 81.5 | 87.5 / 81.5 | 88.8 / 81.7 | 86.3 / 81.8 | 83.2 / 82.0 | 80.9 / 82.2 | 77.0 / 82.3 | 43.3 / 86.2 |
| ff_hot | 45.6 / 104.8 | 53.3 / 104.9 | 65.5 / 104.9 | 83.0 / 104.9 | 89.1 / 105.0 | 87.5 / 105.1 | 85.4 / 105.1 | 84.1 / 105.1 | 82.5 / 105.2 | 80.9 / 105.2 |
| ff_low | | | | | | | 80.6 / 105.2 | 77.9 / 105.3 | | |

Hysteresis Delta (mV, limit 60 to 150) / decision delay for 20 mV of overdrive (ns):

| VINT (V) | 0.9 | 1.1 | 1.5 | 1.9 | 1.95 | 2.0 | 2.05 | 2.1 | 2.15 | 2.2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 109.5 / 385 | 109.5 / 385 | 109.4 / 384 | 109.3 / 384 | | 109.3 / 384 | | 109.3 / 384 | | 109.2 / 384 |
| ss_cold | 91.1 / 387 | 91.1 / 387 | 91.1 / 387 | 90.9 / 387 | 90.8 / 386 | 89.6 / 391 | 86.8 / 469 | 82.0 / 583 | 76.0 / 666 | fails |
| ff_hot | 122.8 / 372 | 122.8 / 372 | 122.7 / 371 | 122.7 / 371 | | 122.7 / 371 | | 122.6 / 371 | | 122.6 / 371 |
| ff_low | | | | | | 122.5 / 366 | | 122.3 / 365 | | |

Steered charge error per pulse (fC, limit 2):

| VINT (V) | 1.0 | 1.05 | 1.08 | 1.1 | 1.2 | 1.5 | 1.8 | 1.9 | 2.0 | 2.1 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.57 | | | 0.05 | 0.10 | 0.18 | 0.19 | 0.19 | 0.18 | 0.19 |
| ss_cold | 3.26 | 0.74 | 0.10 | 0.15 | 0.32 | 0.41 | 0.44 | 0.49 | 0.70 | 1.15 |
| ff_hot | 0.25 | | | 0.11 | 0.04 | 0.09 | 0.11 | 0.11 | 0.11 | 0.12 |
| ff_low | | | | | | | | | 0.24 | 0.29 |

I+ - I- (nA) / Iref against IBIAS/8 (%), no mismatch:

| VINT (V) | 0.5 | 0.6 | 0.7 | 1.1 | 1.5 | 2.0 | 2.5 | 2.6 |
|---|---|---|---|---|---|---|---|---|
| tt | +2.59 / -1.01 | +0.28 / -0.08 | +0.06 / +0.00 | -0.01 / +0.03 | -0.01 / +0.03 | -0.01 / +0.03 | -0.02 / +0.03 | -0.03 / +0.03 |
| ss_cold | +0.86 / -0.40 | +0.12 / -0.10 | +0.06 / -0.08 | -0.01 / -0.05 | -0.01 / -0.05 | -0.01 / -0.06 | -0.05 / -0.07 | -0.57 / -0.28 |
| ff_hot | +5.17 / -1.99 | +0.94 / -0.31 | +0.10 / +0.03 | -0.01 / +0.08 | -0.02 / +0.08 | -0.02 / +0.08 | -0.02 / +0.08 | -0.02 / +0.08 |

The noise estimate at tt moves from 8.30 pA at 1.5 V to 8.30 pA at 1.1 V and 8.26 pA at 2.0 V.

### Own rows

The section ELECTRODE POTENTIAL RANGE of signoff/ostium.toml holds five rows at VINT = 1.1 and 2.0 V at every corner, without samples. `signoff sim signoff/ostium.toml iref ota cmp --corner tt,ss_cold,ff_hot --samples 0 -j 2 --at vint=1.1,2.0` gave:

| row | limit | tt 1.1 / 2.0 | ss_cold 1.1 / 2.0 | ff_hot 1.1 / 2.0 |
|---|---|---|---|---|
| vint_iref_imbalance (nA) | within ±3 | -0.012 / -0.014 | -0.009 / -0.012 | -0.015 / -0.016 |
| vint_reference_gain (%) | within ±2 | +0.032 / +0.032 | -0.055 / -0.055 | +0.078 / +0.078 |
| vint_ota_gain (dB) | ≥ 60 | 76.2 / 84.7 | 83.4 / 83.2 | 65.5 / 85.4 |
| vint_ota_phase_margin (deg) | ≥ 60 | 89.7 / 90.0 | 81.5 / 82.0 | 104.9 / 105.1 |
| vint_hysteresis (mV) | 60 to 150 | 109.5 / 109.3 | 91.1 / 89.6 | 122.8 / 122.7 |

The thinnest margin is the OTA gain at ff_hot and 1.1 V, 5.5 dB, which falls off by about 12 dB for each 50 mV lower.

With the decks changed, `signoff sim signoff/ostium.toml iref pulse noise --corner tt,ss_cold,ff_hot -j 2` gave the README's figures: I+ - I- -0.97 to +1.13, -1.06 to +1.24 and -0.90 to +1.05 nA, Iref against IBIAS/8 -1.06 to +1.20, -1.20 to +1.18 and -0.96 to +1.20 %, pulse 0.175, 0.409 and 0.091 fC, noise 8.30 pA at tt.

### The loop at both ends

`make vint` runs `signoff sim signoff/ostium.toml conv --corner tt,ss_cold,ff_hot --at vint=1.1,2.0 --at iin=-80n,80n --out build/sim/vint`, here with -j 2. Rebuilt current / charge balance (nA), error limit 4 nA:

| corner | -80 nA, 1.1 V | +80 nA, 1.1 V | -80 nA, 2.0 V | +80 nA, 2.0 V |
|---|---|---|---|---|
| tt | -80.0781 / -79.9765 | 79.8872 / 79.9732 | -80.0781 / -79.9836 (gmin) | 79.8872 / 79.9660 (gmin) |
| ss_cold | -80.0781 / -80.0456 | 80.0781 / 80.0422 | -80.1527 / -80.0804 | 79.9808 / 80.0089 |
| ff_hot | -80.0781 / -79.9398 | 79.8872 / 79.9363 | -80.0781 / -79.9459 | 79.8872 / 79.9301 |

Every run ended with no stray change of D and no flip rerun (one restart at tt, +80 nA and 1.1 V), at 37 to 48 cycles a minute. The largest error is 0.153 nA, at ss_cold, -80 nA and 2.0 V, in a window of 262 cycles.

With the ostium/transient.py of 45f8dce both runs at tt and 2.0 V stopped before the loop: the second operating point of the equilibrium deck (after `alterparam cancel`) failed every gmin and source step, and the transient op left SUM at 2.0151 V with -494 nA in the OTA (-80 nA) and at 0.4897 V with +258 nA (+80 nA), which the script refuses. A copy of that deck with `gmin=1e-15` converged without a stepping failure to SUM = 1.99996 V with -3.5e-5 nA left in both runs, and 647a29c gives the equilibrium deck that gmin. The tt figures at 2.0 V (marked gmin) come from `signoff sim signoff/ostium.toml conv --corner tt --at vint=2.0 --at iin=-80n,80n -j 2` with 647a29c, no restart at either input.

## Channel macro

Since the channel is drawn whole, every converter bench of CI runs on the macro's flat extraction, and the README's figures are from that netlist. The review targets below were not run again on it, and their figures in this file and in the datasheet stand on the netlist named with each: `make vint`, `make crossings`, `make loopspread`, `make iref300`, `make overload300`, `make overload_long` and `make leadin`. `make headroom` reads the schematic by design. The block decks now guess the operating points of the macro's inner nets from fits over tt, ss_cold and ff_hot, so at the crossings' corners some operating points will fall back to gmin steps, which costs time and not accuracy.

The steered charge per pulse is the row that the floorplan moved most. With iref_n and iref_p at the bottom of the right column and their outputs routed some 120 µm to switch_pair, `signoff sim signoff/ostium.toml pulse --corner tt` gave 1.13 fC. With the mirrors right below switch_pair it gave 0.88 fC, and with OUT moved away from SOURCE 0.42 fC, the figure of CI's run at tt. On the cells extracted one by one it was 0.17 fC with the old deck, which drove D directly (the clean-clone run of cc4c6d2).
