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

`signoff sim signoff/ostium.toml conv --corner tt -j 3` on the core with the drawn comparator rebuilt -80.0781, 0.0000 and 79.8872 nA, the same as with its schematic, with no flip rerun and 42 to 56 cycles a minute.
