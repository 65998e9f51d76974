# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the design or benches.

## Integrator

- **Folding sinks too close to VSS.** The first cascode bias diode (W 1 / L 20 um) left the sink drains at 0.27 V, so the folding node lost resistance and the OTA passed only 95 % of the input pair's gm (gm*R_ISO 2.05 at ff_hot). A narrower, longer diode (W 0.5 / L 40 um) lifts the drains to 0.39 V, and 0.1 uA moved from the bias leg to the tail. gm*R_ISO is now 2.15 at the same current.
- **Sign-swapped loop read as a large margin.** The first phase-margin code referenced the mid-band phase with round(), so a loop of the wrong sign read +279 deg. The mid-band phase is now placed in (-270, 90] deg, so a swapped sign gives a negative margin, and a test covers it.

## Comparator

- **Hysteresis spread from the loads.** Unit loads of W 0.5 / L 1 um in weak inversion gave sigma(Delta) of 17.5 mV, since their Vt mismatch goes straight into the trip current ratio. L = 2 um brings it to about 10 mV, at about 90 ns more delay.
- **Gain stage switching early.** At the trip the on-side load carries only Itail/(1 + alpha), so the gain stage must not switch before the first stage flips. Its sink is three units (0.15 uA against a 0.1 uA pull-up).
- **Slow comparator bench.** A triangle over 2 ms let the clocked flip-flop set the time steps, at 2 minutes a corner. The triangle is now slow only across U = +-0.2 V.
- **Control-language redirection.** `>` in an ngspice control expression is a redirection and wrote stray files. The decks use `gt` and `lt`.
- **Vectors lost across reset.** The triangle figures are printed before `alterparam` and `reset`, which start a new plot.
- **Mismatch runs of the cmp bench stopped.** With the hysteresis spread row at 30 samples a corner, 19 of 90 cmp runs stopped with "timestep too small", at a latch trip or at a clock edge of the flip-flop that loads CMP. The bench now holds CLK low, so the flip-flop loads CMP through its open master latch and never clocks, draws ICMP from a 250 nA bench sink instead of a bench mirror with a mismatch draw of its own, and runs the triangle with a 0.1 fC charge tolerance, trtol 1 and a 100 ns step ceiling. Runs of 93 to 101 samples then stopped none.
- **Hysteresis spread at ss_cold.** Delta mean - 3 sigma was near 59 mV at ss_cold over 30 samples, against the 60 mV bound, from the Vt mismatch of the 0.3/2 um diodes and cross-coupled devices. The load devices are now 5 um long (diodes 0.3/5, cross-coupled 2 x 0.65/5 a side, a 4.3:1 ratio) and the input pair is 2 x 1.2/5 a side drawn A B B A, with a 0.3 uA tail. The schematic's Delta is 75.9 to 103.0 mV at ss_cold (mean and 3 sigma, 30 samples).
- **Split cross-coupled devices lowered Delta.** Drawing each cross-coupled device as two halves either side of the diodes lowered Delta by some 10 mV against one device of the same total width, from the extra drain junction on LEFT and RIGHT. The ratio was raised from 3:1 to 4.3:1.
- **Slow drawn comparator.** The first layout ran the LEFT and RIGHT tracks side by side over the whole load row, about 60 fF on each latch node, and the extracted decision delay was above 0.6 us. The tracks now lie at least 1.5 um apart and end at their last via, and the extracted delay is 356 to 387 ns.
- **Buried-layer strips at the taps.** An ntap1 carries its own nBuLay, and where a wide n-well also generates the buried layer, the two left strips narrower than 1 um beside the taps. Each PMOS row's well now reaches 1.8 um past every ntap, so the generated layer swallows the tap's own, and the ntaps stay 1.4 um clear of P+ active.

## Reference sources and steering

- **Series stacks against parallel units.** Eight series segments mirrored into parallel single devices gave +3.6 % in the 1:32 ratio and -0.7 % in the 1:4 PMOS ratio. Every bias ratio is now a count of identical unit devices, and the gain error is within 0.11 %.
- **IOTA 9 to 20 % high.** It was scaled by W/L with a different L. IOTA and ICMP are now 16 and 8 units of the diode's unit device.
- **No headroom for the VCP leg.** Two PMOS VSG and a cascoded NMOS sink do not fit in 3.0 V at ss and -40 C. That one sink has no cascode, and its systematic error is inside the measured gain error.
- **Wrong operating points in mismatch samples.** Newton, gmin and source stepping failed, and the transient fallback left the 31 nA PMOS gate line unsettled, giving I+ or I- near zero. `.nodeset` on the bias gate lines and level-shifter latch nodes that follow D fixed all 90 samples.
- **Iref spread from one reference unit.** Iref, the converter's gain, had a random sigma of 0.88 % at tt and 0.58 % at ss_cold after the 1:32 chain became 4 um units, mostly from the single NMOS unit that sets the PMOS reference leg (`signoff sim signoff/ostium.toml iref --corner C --samples 30`, figure gain_error_pct). That leg is now two separately instanced units at 250 nA, and the sigma is 0.33 % at tt and 0.35 % at ss_cold.
- **Tolerance lost after reset.** An `option reltol` in `.control` is dropped by `reset`, so early runs used 1e-3 and showed about 1 fC of numerical noise in the pulse bench. Options now sit in the netlist.

## Layout

- **Estimated wire loads in a drawn cell.** LVS refused the integrator's schematic while it still held cparasitic wire loads, which the layout does not have. Drawn cells keep none, and their extraction supplies the wiring.
- **Implant gaps between PCells.** The input pair's units at a 2.6 um pitch left 0.28 um gaps between each PCell's pSD (pSD.b). One pSD rectangle now covers the whole pair.
- **N-well enclosure of a thick-oxide tap.** The n-well must enclose an N+ tap inside thick oxide by 0.62 um (NW.e1), and the first wells gave 0.5 um. Both integrator wells were enlarged.
- **Metal rules at via ends.** The integrator script's Metal3 columns were drawn with swapped ends when the first point was the upper one, so their end vias stuck out (M3.c1). Via1 on the tap strips sat at the strip ends (V1.c1), a Via2 had no Metal2 under it (V2.c1), a drain landing was a lone 0.09 um2 piece of Metal2 (M2.d), and a VSS landing was 0.135 um from the tap's Metal1 (M1.b). Each was mended in the script.

- **Gate lines beside the switch drain straps.** In the first switch_pair layout each NMOS switch's gate line ran for about 8 um beside its own Metal1 strap to the cascode, 1.1 to 1.2 fF of gate-to-drain coupling, and the SINK and SOURCE tracks ran beside the dhigh and dlow tracks. Every pulse then carried about -0.4 fC, so pulse_charge was 0.418, 0.551 and 0.262 fC at tt, ss_cold and ff_hot (`signoff run signoff/switch_pair.toml`). Removing couplings from the extracted netlist one group at a time put the strap couplings first. Each switch's gate now leaves on the side away from its strap and the SINK and SOURCE tracks moved, and the row gives 0.21, 0.431 and 0.119 fC.
- **Two drawings at once lost the kit's PCell code.** In a clean-clone CI run the iref_p_short_segment fault's build stopped with FileNotFoundError on the kit's preprocessed SVaricap module in the temporary folder, while another fault's build drew iref_n at the same time. The kit's PCell library writes each preprocessed module to the temporary folder under a fixed name and deletes it after loading, so concurrent KLayout runs delete each other's files. Three drawings started together 6 times failed once with the old rule. Each `make build/layout/CELL.gds` now runs KLayout with a temporary folder of its own, and the same test gave no failure in 15 drawings.
- **Well ties too far from a long PMOS unit.** The bias cells' PMOS units are 90 um long, and the kit's DRC wants every part of a PMOS device within 20 um of a well tie. Ties at the row ends, as iref_p has them, would leave most of each unit out of reach. The ties in bias_shared and bias run along the rows, above and below the PMOS row, and the farthest dummy edge is 18.5 um from one.
- **Substrate ties too far from the long NMOS units.** The bias cells' NMOS units are 96.68 um long, stacked six and ten high between dummies, and had substrate ties only at the row ends and beside the cascodes. That left the middle of every unit and dummy more than 20 um from a substrate tie (LU.b). The kit's KLayout deck, which signoff runs, let it pass: its LU.b flags only N+Activ that no part of the grown ties touches. A substrate tie row now takes the place of the gate strap in the middle gap of the bias's NMOS stack and in two gaps of bias_shared's (D D R | D D D D | R D D), which puts every part of a unit or dummy within 0.44 + 3 x 4 + 2 x 0.46 + 0.6 + 4 = 17.96 um of a tie. The first rows, 0.27 um from the units' Activ, put their pSD 0.24 um from the NMOS gates, under pSD.j1's 0.40 um in thick oxide (`signoff run signoff/bias.toml`); the rows now keep 0.44 um, and each makes its cell 0.74 um taller. That lifted ICMP's landing on the bias to 0.62 um below OUT's Metal4 run to the comparator, 3.12 fF between them in the merged extraction of `make extract`; ICMP now steps down beside the bias and runs 1.36 um below OUT, 0.79 fF as before.
- **Metal1 space to a substrate tie.** With xvcn moved under the gate-line tracks of bias_shared, its GB line sat 0.18 um from its own tie's Metal1 (M1.e, 0.22 um). The device moved up by 0.1 um.
- **A row that took no supply.** riso's first configuration was refused because its deck never used `{vdd}`, which signoff asks of a bench judged at corners of supply. riso has no supply, and the row now gives that as its reason, since the corners bear on it through rhigh's process corner and temperature only.

- **Macro supply landings on diffusion.** The first channel layout dropped the bias's VDDA via stacks at points that the cell's Metal1 did not cover, so they landed over the feed row's diffusion and joined nothing. LVS then found the feed row's well and sources on a net of their own (`signoff extract signoff/channel.toml channel`). The stacks now sit on the cell's VDDA strip at its left edge. The same run found the IFEED and GP landings beside the comb-shaped GN and GP tracks of iref_n and iref_p, which now land on the combs' teeth.
- **Thick-oxide space between iref_p and iref_n.** Abutting the two mirror cells at 0.32 um left their ThickGateOx regions closer than 0.86 um (TGO.e). iref_p moved 1 um to the left.
- **Long SINK and SOURCE routes.** In the first floorplan iref_n and iref_p sat at the bottom of the right column, about 80 um below switch_pair, and their outputs ran some 120 um each (19 and 12 fF). The charge on these two nodes changes each time the steered current switches, and part of it reaches SUM, so pulse_charge rose from 0.17 to 1.13 fC at tt (`signoff sim signoff/ostium.toml pulse --corner tt`). The two mirrors now sit right below switch_pair with their outputs at their top edges, and the comparator with the flip-flop at the bottom of the column, so SINK and SOURCE carry 6.0 and 5.3 fF. OUT first ran down the gap beside SOURCE (0.63 fF between them), which put part of OUT's steps in the pulse bench into SUM. OUT now runs down beside the integrator, and the same bench gives 0.42 fC.
- **Separate units merged into one device.** Merging parallel fingers by their nets alone made the bias's four feed units one device of 10 um, which would take one mismatch draw where the schematic gives four, and the comparator's input and load units likewise. ostium/merge.py now reads the schematic and deals the fingers out to as many devices as the schematic has separate instances, so the macro keeps 140 devices.

## Whole loop

- **Wrong starting point for SUM.** A plain `op` has no solution for the loop's floating nodes (SUM and OUT have no DC path), and its transient fallback gave the equilibrium copy 1.33 V instead of VINT. The loop then started 170 mV off and D stuck low. The copy's operating point is now read from an initial transient solution, where `.ic` holds the loop's nodes.
- **Counter load wired backwards.** The load inverter was instanced with its output on D (the kit cell's order is Y A), so it fought the flip-flop and left its own input floating. D sat at 1.1 V. The ports are now in the kit's order.
- **Transient runs stopped with "timestep too small".** Loop transients stopped every few tens of cycles, at clock edges and comparator trips, with every tolerance set tried (gear or trapezoidal, reltol 1e-4 to 1e-2, trtol, gmin, rshunt, KLU, supply resistance). With `set ngdebug` ngspice reports every node as NaN. The same stop was reproduced with the kit flip-flop alone under gear and reltol 1e-4. ngspice 45 evaluates OSDI devices at the previous Newton iterate (CKTrhsOld) even after it rejects a time step, where SPICE's own models restart from the last accepted point, so one diverged iteration at a latch edge leaves NaN in every retry. The loop transient (ostium/transient.py) now runs in pieces of 64 cycles, and a piece that stops is started again by `.ic` from the node voltages of its last accepted point clear of a clock edge, with the clock source shifted to that phase. Where a restart makes no headway, the next attempt tightens the step ceiling and the tolerance. Every node also carries 1 fF to VSS (`cshunt`), which let the ss_cold runs pass the flip-flop's output edge. The number of restarts is printed with every result.
- **Trapezoidal integration flipped the flip-flop.** At ss_cold with trapezoidal integration and reltol 1e-3, the master latch of the decision flip-flop flipped on a clock edge with its D input held high, so D changed only at the restarts and the rebuilt current was 0 nA at +80 nA applied. Gear integration shows no such flip, and every loop run now uses gear.
- **Charge lost at the steering edges.** These figures are from `signoff sim signoff/ostium.toml conv --corner tt` runs, with the first attempt's tolerances set through `python3 -m ostium.transient conv --options` in a copy of the configuration. With gear and ngspice's default charge tolerance (chgtol 10 fC) the rebuilt current at tt and +80 nA was 88.7 nA. With chgtol 0.1 fC and reltol 1e-3 it was 78.6 nA at +80 nA but 4.4 nA at 0 nA applied, and windows of 120 cycles along that run wandered by several nA. With reltol 1e-4 and chgtol 0.1 fC the same benches gave 79.9 nA at +80 nA and 0.48 nA at 0 nA. The loop runs use reltol 1e-4 and chgtol 0.1 fC, at about 25 cycles a minute.
- **Run time of the loop.** The first loop ran at about 3 s a cycle with some 250 PSP devices. The bias block's unit arrays are now written with m (none of them sets I+ against I-, and the kit scales their Vt and beta mismatch by the square root of m), the counter's input is one kit inverter instead of a flip-flop, and the equilibrium copy of the integrator is present only in the first piece. With gear, reltol 1e-4, a 0.1 fC charge tolerance and a 40 ns step ceiling the loop runs at about 25 cycles a minute, so the whole 2048-cycle conversion does not fit signoff's 30-minute run limit. Writing the unit arrays with m raised the random spread of Iref's absolute value (sigma 0.9 % at tt over 30 samples against 0.6 % with separate units), which no row holds yet (`signoff sim signoff/ostium.toml iref --corner tt --samples 30`, before and after the change).
- **Latch flips at the tight tolerances.** The decision timing check added to every loop run found D changing away from a rising CLK edge even with gear, reltol 1e-4, chgtol 0.1 fC and a 40 ns ceiling: twice in 400 cycles at -80 nA and at +80 nA (tt, conv runs of the landed schematic). At 121.37 us of the +80 nA run, 370 ns after a rising edge with CMP low throughout, the master latch node of the kit flip-flop went from 1.2 V to 0 V within one 3.8 ns step, taken after the simulator had cut its 40 ns step, and Q followed. We take it for the rejected-step fault above settling the latch in its other state, since the same stretch run again with tighter steps keeps the latch. The landed runs had such flips unseen, and the loop followed the wrong decision, so their windows stayed plausible. A stretch with a flip is now run again from the last point clear of an edge before it, with the next tighter attempt, and the run fails if D still changes away from a rising edge.
- **Looser tolerances flip more often.** With chgtol 1 fC and a 200 ns ceiling, the conv runs at tt showed 7, 13 and 8 flips in 360 to 380 cycles at -80, 0 and +80 nA. Slower clock edges (20 ns instead of 5 ns) took more Newton iterations and stopped within 10 cycles. Neither is used.

- **Window error taken as one count.** A model test first claimed that a 256-cycle window rebuilds a constant current within one count, and it failed at -99, 1 and 62.5 nA. A window closes up to one integrator step, (Iref + |Iin|)·Tclk, away from the integrator state where it opened, so the bound is (Iref + |Iin|)/N. The test uses that bound.

- **Start from a unity-gain solution that carried current.** The first start of the loop from its own instance closed OUT to SUM through 1 Ω and read SUM from that solution. The OTA then carried the input and the steered current through the resistor, and SUM sat 1.1 mV below its balance at +80 nA (1.49884 against 1.49998 V at tt), which would have charged the 5 nF electrode by 5.7 pC, some 5 nA in the first window. A bench current source on SUM now cancels the current that a first solution finds, and the second solution is read, with less than 0.5 nA left in the OTA. At -80 nA the 1 Ω path stopped the first time step with "timestep too small"; the resistor is now 1 kΩ, and only the solution at t = 0 is read.
- **Equilibrium lost at the upper end of VINT.** At tt and VINT = 2.0 V the equilibrium's second solution failed every gmin and source step, and the transient solution that followed left 258 nA in the OTA with SUM at 0.49 V (`make vint`). The driver's check on the OTA's current stopped both runs. The equilibrium deck now sets gmin to 1e-15 S, as the ota bench does, and both runs gave 1.99996 V.
- **Pieces of a mismatch sample must share a seed.** A scratch run of the equilibrium and three pieces without the header's seed drew a new instance in every ngspice run, and SUM's mean moved by 1.6 mV from one piece to the next. With the seed of the header, as signoff writes it, the equilibrium (1.49907 V) and the pieces' means (1.49894, 1.49905, 1.49905 V) belong to one instance.
- **Overload that never left the band.** A first overload bench required OUT to leave a 0.6 V band during 200 cycles at ±150 nA and stopped at tt, because R_ISO and the 5 nF sensor pass a step with a time constant of 0.5 ms, so the current through R_ISO reached only about 130 nA. The bench now reports the cycles out of the band and counts the changes of D only where there are any (ff_hot).
- **First window after an overload against the applied current.** The first window after the return read 74.81 nA at tt with +50 nA applied (`signoff sim signoff/ostium.toml overload --corner tt --at iin=150n`), and 10.8 to 35.9 nA off at the three corners. The sensor capacitor gives back its overload charge through R_ISO during that window, and against the current that R_ISO delivered the window is within 0.39 nA. The overload_window row holds the window against that delivered current, and the datasheet gives the sensor network's settling.

- **Whole conversion slowed by its own slots.** With the converter's run given ten slots on eight cores, so that the whole conversion starts with the first runs, a clean-clone CI run had the whole conversion at 20 cycles a minute after 18 minutes, with the drawn cells' runs and two loop runs of a review beside it, which would have taken it past 100 minutes. That run was stopped. Every long command bench but the whole conversion now runs at nice 10, so the whole conversion keeps a core.
- **CI past its 120 minutes on a slower machine.** The clean-clone run of 793a094 took 2:32:13 on 8 cores with 71,163 s of user time, 7.8 cores on average, so the machine's cores, not the whole conversion, set its length. The mismatch rows of the electrode offset and the hysteresis ran the whole ota and cmp decks for each of their 270 samples: five macros, two operating points and two 481-point AC sweeps for one operating point's offset, and a delay, capacitance and kickback run after the triangle for two trip points. At ss_cold the five-macro operating points of most samples fell back to gmin stepping, twice a run (the run logs of that run's ota samples). The offset and the trip points now have benches of their own (benches/offset.sp, one macro and one operating point; benches/trip.sp, the triangle of benches/cmp.sp alone), and the whole decks run at the nominal draws for the rows that need them. At nominal both give the figures of the whole decks to the printed digits at tt, ss_cold and ff_hot (`signoff sim signoff/ostium.toml offset --corner tt,ss_cold,ff_hot --samples 0`, and trip likewise). Thirty offset samples at ss_cold and VINT 2.0 took 69 s of user time (`signoff sim signoff/ostium.toml offset --corner ss_cold --at vint=2.0 --samples 30 -j 5`), and twelve trip samples at ss_cold 375 s (`signoff sim signoff/ostium.toml trip --corner ss_cold --samples 4 -j 4`, which runs the three VINT settings). No whole CI run has been made with the two benches yet.

- **Plain runs counted as samples.** The first ostium/loopspread.py took every run whose header named a seed as a mismatch sample, but signoff writes a seed into the plain runs' headers too, so `python3 -m ostium.loopspread build/sim/loopspread/spec/conv` stopped with "seed 1: two runs at 0 nA". It now takes only runs whose header loads the kit's mismatch libraries, and a test holds a plain run with a seed.

- **Block benches on the macro.** Moving the block benches onto the macro met these, each while the decks were developed against the channel's schematic. The open-loop OTA carried the steered Iref through the ota bench's DC inductor, which moved the offset by millivolts, so the gain copies close their DC path through a unity-gain buffer into SUM. With OUT at VINT the loop copy's comparator latch settled halfway between its states at ss_cold, so that copy holds OUT 0.2 V below VINT at every corner. The macro's operating points fell back to slow gmin steps from guesses on the gate lines alone, because the kit's OSDI devices have no voltage limiting, so every deck now guesses the inner nets too. The comparator bench read the OTA's steady current into OUT's source as kickback until it took its window after each step and subtracted that current. The steering delay read long with SUM held through 1 kOhm, and the swing limit read high with the overdrive applied through R_ISO, so passives holds SUM with an ideal source by its inner name. The pulse bench stopped with "timestep too small" as the comparator regenerated, and takes the comparator bench's charge tolerance. In the iref bench the nodesets on the flip-flop's slave were lost in gmin stepping and Q fought the D source, so D is held by that source alone.

## Overload

- **Recovery advice that missed the electrode's drift.** The datasheet advised taking the first window that opens five R_ISO·C_sensor after the return from an overload. Beyond Iref, once OUT is at its rail, the electrode drifts at (|Iin| - Iref)/C_sensor, 35 mV/ms at ±300 nA, and after the return the references take that charge back at only Iref less the base current. After 1000 cycles at ±300 nA D held for 2279 to 2288 cycles past the return, and the first window after that read 17 to 19 nA off the base current (`make overload_long`). The advice now counts from the first change of D after the return, and the model clips OUT at its measured swing, so its electrode drifts as the transistors' does.

## Model

- **No load at OUT.** The model's comment said OUT's load only shapes the OTA's fast response. The OTA also charges about 66 fF at OUT (the comparator, FB's plate and the wiring), which sends more of each steered step through R_ISO, and the transistors' ramp was 0.76 % smaller than the model's. The passives bench now measures c_out and the model holds it.
- **Offset at balance is not the loop's offset.** The OTA's even-order term shifts its mean output current by -0.567 nA with SUM 2.5 mV either side of balance, 15 µV of offset, and at 0 nA that set which pattern of D the loop ran: 123 changes of D in the model against 97 on the transistors (`signoff sim signoff/ostium.toml agreement --corner tt --at iin=0`). The passives bench measures the term, and the count fell to 113.
- **Delay from a step, not the ramp.** The cmp bench's 20 mV step gives 384 ns, and on OUT's 40 mV/µs ramp at zero input the comparator switches 490 ns after its static trip point. With the ramp delay the count is 101 against 97 (4.1 %).
- **Plot and table from rounded parameters.** The transfer plot rebuilt the model from parameters printed to six digits and gave an INL of 0.0076 nA where the model bench gave 0.0065 nA, because the INL of 16 conversions moves with the last digits. The model bench now prints its parameters to 17 digits, and the plot's title names its run.
- **Femtocoulombs under pytest.approx.** pytest.approx has an absolute tolerance of 1e-12 by default, so every comparison of charges in coulombs passed, and a swapped sink and source table went unseen. Each such test now gives its own tolerance.
- **Vectors lost between analyses.** A `let` vector of the passives deck was gone after the next analysis opened a new plot ("vector c_out_high is not available"), and the bench failed. Values that cross analyses are kept in `set` variables.
- **Toggle count beyond 10 % once the model ran without noise.** With the agreement bench's model side noiseless, the count of changes of D at 0 nA left the toggle_agreement bound. The model switched the steered current at the CLK edge, but the flip-flop, level shifter, drivers and the cascodes' source nodes move it about 11 ns later at tt, so each switching cycle's step of OUT was 1.3 to 1.4 mV too large. The passives bench now measures this steering delay, the model switches its current that long after the comparator's delay, and the count is 97 against 105 (8.2 %).
- **Edge-charge test blind to a swap.** The test of the charge at each edge of D used equal long-pulse charges for sink and source, so swapping the long-pulse halves passed. It now uses -0.12 and -0.19 fC and checks single edges, and each of four swaps fails it.
- **Model tests broken by a new block bench.** Adding the capacitances bench to the model's block benches made a spread test fail with KeyError, since its canned bench results had no entry for it. The test's canned results now hold one.
- **Passives bench fails to start in one mismatch sample.** With the bias's tie rows the extraction lists the macro's devices in another order, and in one sample of 30 at tt the spread bench's passives deck found no operating point of the macro at OUT = VINT + 0.2 V: dynamic and true gmin stepping, source stepping and the transient start all gave up, with NaN on every node, and the two spread rows got no figure (sample 6 in the clean-clone run of 793a094). Taking the swing limit of the second macro last moved the failure to sample 27 in the run of 0822021, and a reset before each of those operating points did not help sample 27. The deck guessed the comparator in its state below VINT for both sides, so above VINT Newton had to flip the latch from the wrong state. The comparator's guesses now follow a parameter for the side, and the operating point above VINT starts after a reset with the guesses of that side. The decks of samples 6 and 27, with their own headers and netlists, then ran through with no gmin steps, and sample 1 and the nominal ss_cold and ff_hot decks printed the figures of those runs to the printed digits. `signoff sim signoff/ostium.toml spread --corner tt --samples 30 -j 8` then ran all 30 samples.

## Electrode potential

- **Operating points lost away from 1.5 V.** With VINT a parameter, the iref bench's D-high operating point failed every gmin and source step at ss_cold and 1.7 V and fell back to a transient, which printed I- = 0. Nodesets on the drivers' outputs (dhigh, dlow), which follow D, fixed it in the iref and pulse benches. The ota and noise benches' operating points failed at tt near 2.0 V and at ss_cold at 1.7 V with the default gmin and converge with gmin 1e-15 S, with unchanged figures at 1.5 V.
- **Imbalance of 246 nA in two mismatch samples at 2.0 V.** With the imbalance row run with 30 samples at both ends of the VINT range, two of the 30 samples at tt and 2.0 V printed I- = 0.02 nA: their D-high operating point failed every gmin and source step, and the transient op that followed left the sink off (`signoff sim signoff/ostium.toml iref --corner tt,ss_cold,ff_hot --samples 30 --at vint=1.1,2.0`). The iref bench now sets gmin to 1e-15 S, as the ota bench does, and every sample converges with figures unchanged where both converged.
- **Headroom read from a transient op.** Without gmin 1e-15 S the headroom deck's operating point at ss_cold and 1.7 V failed every gmin and source step, and the transient op that followed gave a wrong state (1.85 V of headroom on the integrator's output cascode). The deck keeps the gmin, and ostium/headroom.py refuses any run that fell back to a transient op.
- **A sweep written with dots.** `--at vint=0.8,0.9,...,2.2` passed "..." to ngspice as a value, which stopped with a number format error. The headroom target lists its 15 values, and the review notes give each sweep with the values it ran.

## Window counter and flow

- **Over-range one cycle early after reset.** The first falling edge after reset only loads the capture register, but the window logic counted that cycle with the register's reset value, so a rising edge of D after 4094 low cycles from reset was reported as over-range instead of opening a window (logic bench case edge_before_limit). A `sampled` register, clear at reset and set on the first falling edge, now holds the window logic until D has really been captured.
- **Testbench constructs.** Icarus 13 rejects `inside` and Icarus 12 rejects `break`, and CI may install either. The testbench uses neither.
- **Clock root fanout 16.** With CTS_BUF_DISTANCE 100 on a core about 100 um across, the clock tree had no buffers between the root and its 16 leaf buffers, against Liberty's fanout limit of 8. At 50 the root drives 4.
- **Density markers at block level.** The kit deck's density rules (Activ, GatPoly, Metal1 to Metal5 coverage) gave 12 markers on the 132 um block, since they hold for a whole chip after fill. The block's DRC runs with the density rules off, and run.sh says why.
- **Unclocked reset port.** `set_max_delay` alone left RSTN unclocked, and check_setup warned. RSTN now also has an input delay of 0.
- **Stock DRC target rebuilt the block.** The flow's `make drc` after `make finish` ran the whole flow again from synthesis, because the GDS target depends on an always out-of-date step. run.sh calls KLayout on 6_final.gds directly.
