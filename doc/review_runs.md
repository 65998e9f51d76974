# Review runs

These are the runs that cover the findings of the design review (doc/design_review.rst) outside CI's sign-off run. Every figure is from schematic netlists with estimated wire loads, and each names the command that made it.

## Loop stability at the crossings (R2, R8)

The ota bench loads the integrator with the whole core: the switch_pair cascodes on SUM (D held high), the comparator on OUT, and riso with the 5 nF sensor on SUM.

| run | gain (dB) | mid-band loop gain (dB) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|
| `signoff sim signoff/ostium.toml ota --corner tt` | 89.0 | 11.5 | 2.44 | 91.7 |
| `signoff sim signoff/ostium.toml ota --corner ss_cold` (ss, -40 C, 3.0 V) | 88.8 | 16.8 | 2.93 | 83.7 |
| `signoff sim signoff/ostium.toml ota --corner ff_hot` | 89.1 | 6.3 | 2.02 | 106.5 |
| `signoff sim signoff/ostium.toml ota --corner ff_hot --at vdd=3.0` (ff, 85 C, 3.0 V) | 86.9 | 6.3 | 2.01 | 106.5 |

The mid-band loop gain at ff_hot, 6.3 dB, is gm*R_ISO = 2.1 with R_ISO at 65 kOhm. A hand copy of an earlier ota deck, with 10 fF of estimated cascode capacitance on SUM in place of the switch_pair and 11.5 fF more on OUT (C_OUT +50 %), gave 93.7, 86.0 and 107.5 deg at tt, ss_cold and ff_hot. That run was not repeated with the whole core as load.

## Steered charge per pulse (R1)

`signoff sim signoff/ostium.toml pulse --corner C` holds SUM at VINT and steers pulses of 1, 2, 5 and 8 cycles. The worst net charge error per pulse against Iref times its length is 0.12 fC at tt, 0.33 fC at ss_cold and 0.11 fC at ff_hot (own row pulse_charge, limit 2 fC). At ff_hot with VDDA 3.0 V and VDDD 1.08 V (`--at vdd=3.0 --at vddd=1.08`) it is 0.05 fC.

## Comparator at the crossings

`signoff sim signoff/ostium.toml cmp --corner C` gives Delta = 102.5 mV at tt, 88.8 mV at ss_cold (ss, -40 C, 3.0 V) and 114.0 mV at ff_hot, with decision delays of 323, 323 and 301 ns for 20 mV of overdrive. At ff_hot with VDDA 3.0 V and VDDD 1.08 V (`--at vdd=3.0 --at vddd=1.08`) Delta is 113.3 mV and the delay 296 ns.

## Reference imbalance (R6)

`signoff sim signoff/ostium.toml iref --corner C --samples 30` gives mean and 3 sigma of I+ - I- within +-1.03 nA at tt, +-1.10 nA at ss_cold and +-0.98 nA at ff_hot (limit +-3 nA). With 300 samples (`make iref300 CORNER=C`) the mean +- 3 sigma lies within -1.19 to +1.14 nA at tt (sigma 0.39 nA), -1.28 to +1.24 nA at ss_cold and -1.12 to +1.07 nA at ff_hot. Over the same 300 samples at tt, Iref's absolute value has a sigma of 0.81 %.

## Starting point of SUM (R7)

`make leadin` runs one transient at tt and 0 nA and rebuilds two 256-cycle windows from it, one after 64 lead-in cycles and one after 900. It has not been run at the final tolerances (reltol 1e-4, chgtol 0.1 fC), where its 1236 cycles take about 45 minutes, and it stands in signoff/pending. Runs at reltol 1e-3 were discarded, since that tolerance alone moved the rebuilt current by several nA (doc/failures.md).

## Simulator rate (R9)

The conv runs of `make test` ran at 20 to 33 cycles a minute on one thread each (the figure cycles_per_minute of bench conv). The whole conversion of 2140 cycles would take about 75 minutes, so conv_full times out under signoff's 30-minute run limit and stands in signoff/pending.

## Junction areas

The blocks leave as, ad, ps and pd at zero, and the kit's sg13_hv_nmos and sg13_hv_pmos subcircuits then compute them. An operating point of one iref_n segment (sg13_hv_nmos, W 1.2 µm, L 28 µm) with `show n.xm.nsg13_hv_nmos : as ad ps pd` gives as = ad = 0.408 µm² and ps = pd = 3.08 µm, so the simulated junctions are not zero.
